import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, link, train  # noqa: E402

# The training's slew search starts at the fastest code whose characterised pad step overshoots
# by at most this much (or else at the code that overshoots least): the specification's 10% on the
# short channel, less 2 points for the model's error at the pads.
OVERSHOOT_TARGET_PCT = 8.0


class BenchError(RuntimeError):
    pass


def corner_environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, workdir, vdd


def lane_codes(training):
    """Trained codes of lane 0 as the lane deck takes them."""
    lane = training["lane0"]
    return link.Codes(slew=int(lane["slew"]), boost=int(lane["boost"]), trim=int(lane["trim"]),
                      delay=int(lane["delay"]), thresholds=tuple(int(k) for k in lane["thresholds"]),
                      duty=int(lane["duty"]))


def train_on(char, char_path, channel, workdir):
    """Write char, choose the lowest slew code and the boost on its model and train on it."""
    characterise.write_json(char, char_path)
    model = link.LinkModel(char, channel)
    lowest = model.lowest_slew(OVERSHOOT_TARGET_PCT)
    boost = model.best_boost(lowest)
    training = train.train(char_path, channel, workdir, boost, lowest, resume=True)
    return model, lowest, training


def add_trim(char, channel, trim, header, netlist, workdir, vdd):
    """Characterise the channel at trim in a folder of its own, add it to char and make it the
    characterised trim."""
    bench = characterise.Bench(workdir / f"trim{trim}", header, netlist, vdd, trim)
    bench.workdir.mkdir(parents=True, exist_ok=True)
    entry = characterise.channel_entries(bench, [channel], [trim])[channel, trim][0]
    char["channels"][channel]["trims"][str(trim)] = entry
    char["channels"][channel]["trim"] = trim
    char["cpu_s"] += sum(bench.cpu_s.values())


def prepare(channel, header, netlist, workdir, vdd):
    """Characterise the blocks at the corner, choose the boost on the model and train on it.

    The channel is characterised at the trim that training is predicted to calibrate. Where the
    training commits another trim, the channel is characterised again at that trim and trained
    once more, and a second disagreement fails. Returns the link model, the trained codes, the
    training result and the figures of the characterisation and training.
    """
    started = time.process_time()
    char_path = workdir / "char.json"
    char, char_figures = characterise.characterise(
        workdir, header, netlist, [channel], vdd, corner=os.environ.get("SIGNOFF_CORNER", "typical"),
        process=os.environ.get("SIGNOFF_PROCESS", "tt"), temp=float(os.environ.get("SIGNOFF_TEMP", "27")))
    characterised = char["channels"][channel]["trim"]
    model, lowest, training = train_on(char, char_path, channel, workdir)
    codes = lane_codes(training)

    trained = codes.trim
    if codes.trim != model.trim:
        add_trim(char, channel, codes.trim, header, netlist, workdir, vdd)
        model, lowest, training = train_on(char, char_path, channel, workdir)
        codes = lane_codes(training)
        if codes.trim != model.trim:
            raise BenchError(f"training committed rx_term trim {trained} on the channel characterised "
                             f"at trim {characterised}, and trim {codes.trim} on the channel "
                             f"characterised again at trim {trained}")

    figures = {f"char_{name}": value for name, value in char_figures.items()
               if not name.startswith("cpu_") and name not in ("cpu_s", "peak_rss_mb")}
    figures.update({
        "characterised_trim": characterised,
        "recharacterised": int(trained != characterised),
        "characterise_cpu_s": char["cpu_s"],
        "training_word_clocks": training["word_clocks"],
        "training_status": training["status"],
        **resume_figures(training),
        "lowest_slew": lowest,
        "model_pad_overshoot_pct": model.pad_overshoot_pct(codes.slew),
        "code_slew": codes.slew,
        "code_boost": codes.boost,
        "code_trim": codes.trim,
        "duty_code": codes.duty,
        "code_delay": codes.delay,
    })
    for slicer, code in enumerate(codes.thresholds):
        figures[f"code_threshold{slicer}"] = code
    figures["model_python_cpu_s"] = time.process_time() - started
    return model, codes, training, figures


def resume_figures(training):
    """Word clocks and fallback bit of the resume that followed the training."""
    resumed = training.get("resume")
    if not isinstance(resumed, dict) or "word_clocks" not in resumed or "fell_back" not in resumed:
        raise BenchError("the training result holds no resume after the training")
    return {"resume_word_clocks": resumed["word_clocks"], "resume_fallback": int(resumed["fell_back"])}


def model_figures(model, codes):
    """Statistical eyes and the timing margin at an estimated 1e-12 error rate."""
    tub = model.bathtub(codes)
    figures = {"margin_ui": tub["margin_ui"]}
    for name, eye in tub["eyes"].items():
        figures[f"model_{name}_width_ui"] = eye["width_ui"]
    return figures, tub


def children_usage():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="characterisation at the corner, link model and training through the logic")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--bathtub", help="write the bathtub plot of the trained codes to this PNG")
    parser.add_argument("--trace", help="write the training trace to this PNG")
    parser.add_argument("--from", dest="source", type=Path,
                        help="plot from the char.json and training.json of an earlier run's folder")
    args = parser.parse_args(argv)

    if args.source:
        training = json.loads((args.source / "training.json").read_text())
        model = link.LinkModel(link.load_characterisation(args.source / "char.json"), args.channel)
        codes = lane_codes(training)
        figures = {"training_word_clocks": training["word_clocks"], **resume_figures(training)}
    else:
        header, netlist, workdir, vdd = corner_environment()
        model, codes, training, figures = prepare(args.channel, header, netlist, workdir, vdd)
    tub_figures, tub = model_figures(model, codes)
    figures.update(tub_figures)
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if args.bathtub:
        link.plot_bathtub(args.bathtub, tub, title=f"Bathtub, {args.channel} channel, {corner} "
                          f"corner, model (bench model), {model.assumptions(codes)}")
    if args.trace:
        train.plot_trace(args.trace, training, title=f"Training, {args.channel} channel, "
                         f"{corner} corner, logic on the model (bench model)")

    cpu, peak = children_usage()
    figures["cpu_s"] = cpu + time.process_time()
    figures["peak_rss_mb"] = peak
    report(figures)
    print(f"model assumptions: {model.assumptions(codes)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.CharacteriseError, link.CharacterisationError,
            train.TrainingError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
