import json
import os

import cocotb

import bench
from bench import Case, Harness

TRAIN_BOUND = 25000


@cocotb.test()
async def training(dut):
    case = Case(os.environ["SAVREL_CHANNEL"], int(os.environ["SAVREL_BOOST"]),
                int(os.environ["SAVREL_LOWEST_SLEW"]), seed=int(os.environ.get("SAVREL_SEED", 1)))
    # The characterisation may hold the channel at the calibrated trim alone, so the trims that
    # the termination step sweeps are held idle.
    harness = Harness(dut, bench.load_char(), case, idle_unmodelled=True)
    await harness.start()
    await bench.configure(harness, case.boost, case.lowest_slew)
    result = await bench.train(harness, TRAIN_BOUND)
    if os.environ.get("SAVREL_RESUME") == "1" and result["ended"]:
        resumed = await bench.train(harness, TRAIN_BOUND, resume=True)
        result["resume"] = {name: resumed[name] for name in
                            ("ended", "status", "fell_back", "timeouts", "word_clocks", "step_clocks")}
    harness.stop()

    codes = result["codes"]
    result["lane0"] = {"slew": codes["slew"], "boost": codes["boost"], "trim": codes["trim"],
                       "duty": codes["duty"], "delay": codes["delay"],
                       "thresholds": list(codes["thresholds"][0])}
    result["idled_trims"] = sorted(harness.stream.idled_trims)
    if harness.model.has_trim(codes["trim"]):
        result["sampling_phase_ui"] = bench.sampling_phase_ui(harness.model, codes)
    with open(os.environ["SAVREL_RESULT"], "w") as stream:
        json.dump(result, stream, indent=1)
    assert result["ended"], f"training did not end within {TRAIN_BOUND} clocks"
