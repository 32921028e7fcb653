import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import sim  # noqa: E402
from model.eye import save_png  # noqa: E402

FIELDS = ["slew", "boost", "trim", "delay"] + [f"threshold{slicer}" for slicer in range(6)]
STEP_NAMES = ("termination", "clock duty", "strobe coarse", "threshold start", "slew pick",
              "threshold refine", "strobe fine", "word alignment")


class TrainingError(RuntimeError):
    pass


def train(char_path, channel, workdir, boost, lowest_slew, seed=1, resume=False):
    """One training through the RTL on the link model of char_path, as lane 0 ends it.

    The result (also workdir/training.json) holds the trained codes of lane 0, the word clocks
    from start to done, the status bits and a trace of the codes against word clocks. With
    resume, a resume from the stored codes follows on the same model, and its word clocks and
    status are kept under "resume".
    """
    char_path = Path(char_path).resolve()
    if not char_path.is_file():
        raise TrainingError(f"characterisation {char_path} not found")
    workdir = Path(workdir).resolve()
    build_dir = workdir / "logic_build"
    result_path = workdir / "training.json"
    result_path.unlink(missing_ok=True)

    try:
        runner = sim.build(build_dir)
        env = sim.environment(SAVREL_CHAR=char_path, SAVREL_CHANNEL=channel, SAVREL_BOOST=boost,
                              SAVREL_LOWEST_SLEW=lowest_slew, SAVREL_SEED=seed,
                              SAVREL_RESUME=int(resume), SAVREL_RESULT=result_path)
        outcome = sim.run(runner, build_dir, "train_case", env)
    except sim.SimulationError as error:
        raise TrainingError(str(error)) from None
    if not result_path.is_file():
        raise TrainingError(f"the training wrote no result (see {build_dir / 'train_case.log'})")

    result = json.loads(result_path.read_text())
    if not result.get("ended") or not all(outcome.values()):
        raise TrainingError(f"training did not end: status {result.get('status', 0):#x} after "
                            f"{result.get('waited_clocks')} clocks")
    if resume and not result.get("resume", {}).get("ended"):
        raise TrainingError(f"the resume after the training did not end: "
                            f"{result.get('resume', 'no result')}")
    result["channel"] = channel
    result["characterisation"] = str(char_path)
    result_path.write_text(json.dumps(result, indent=1))
    return result


def plot_trace(path, result, title=None):
    """Codes of lane 0 against word clocks, as a small palette PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    clocks = list(trace["word_clocks"]) + [result["word_clocks"]]
    codes = [list(row) for row in trace["codes"]]
    if not codes:
        raise TrainingError("the training trace is empty")
    if any(len(row) != len(FIELDS) for row in codes) or len(codes) != len(trace["word_clocks"]):
        raise TrainingError(f"the training trace needs {len(FIELDS)} codes at each of its word clocks")
    codes.append(codes[-1])
    columns = {name: [row[index] for row in codes] for index, name in enumerate(FIELDS)}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.step(clocks, columns["delay"], where="post", color="black", lw=1.2, label="delay")
    for slicer in range(6):
        upper.step(clocks, columns[f"threshold{slicer}"], where="post", lw=0.8,
                   color=f"C{slicer % 3}", ls="-" if slicer < 3 else "--", label=f"threshold {slicer}")
    upper.set_ylabel("code")
    upper.set_ylim(-2, 129)
    upper.legend(fontsize=6, ncol=4, loc="upper right")
    for name, color in (("slew", "C3"), ("boost", "C4"), ("trim", "C5")):
        lower.step(clocks, columns[name], where="post", color=color, lw=1.2, label=name)
    lower.set_ylim(-0.5, 7.5)
    lower.set_ylabel("code")
    lower.set_xlabel("word clocks from start")
    lower.legend(fontsize=6, ncol=3, loc="upper right")

    # step boundaries
    boundary = 0
    for clocks_in_step in result["step_clocks"]:
        boundary += clocks_in_step
        for axes in (upper, lower):
            axes.axvline(boundary, color="grey", lw=0.4, alpha=0.6)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    if title:
        upper.set_title(title, fontsize=8)
    figure.tight_layout()

    save_png(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the link model")
    parser.add_argument("--char", type=Path, required=True)
    parser.add_argument("--channel", choices=("long", "short"), required=True)
    parser.add_argument("--workdir", type=Path, required=True)
    parser.add_argument("--boost", type=int, required=True)
    parser.add_argument("--lowest-slew", type=int, default=0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--resume", action="store_true",
                        help="resume from the stored codes after the training")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)

    result = train(args.char, args.channel, args.workdir, args.boost, args.lowest_slew, args.seed,
                   args.resume)
    lane = result["lane0"]
    print(f"word_clocks = {result['word_clocks']}")
    print(f"status = {result['status']:#x}")
    print(f"codes: slew {lane['slew']}, boost {lane['boost']}, trim {lane['trim']}, "
          f"duty {lane['duty']}, delay {lane['delay']}, thresholds {lane['thresholds']}")
    for step, clocks in zip(STEP_NAMES, result["step_clocks"]):
        print(f"  {step}: {clocks} word clocks")
    if args.resume:
        resumed = result["resume"]
        print(f"resume_word_clocks = {resumed['word_clocks']}")
        print(f"resume_status = {resumed['status']:#x}")
    if args.plot:
        plot_trace(args.plot, result, f"training on the {args.channel} channel, "
                   f"{Path(args.char).name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
