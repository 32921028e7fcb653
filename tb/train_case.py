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
    harness = Harness(dut, bench.load_char(), case)
    await harness.start()
    await bench.configure(harness, case.boost, case.lowest_slew)
    result = await bench.train(harness, TRAIN_BOUND)
    harness.stop()

    codes = result["codes"]
    result["lane0"] = {"slew": codes["slew"], "boost": codes["boost"], "trim": codes["trim"],
                       "delay": codes["delay"], "thresholds": list(codes["thresholds"][0])}
    result["sampling_phase_ui"] = bench.sampling_phase_ui(harness.model, codes)
    with open(os.environ["SAVREL_RESULT"], "w") as stream:
        json.dump(result, stream, indent=1)
    assert result["ended"], f"training did not end within {TRAIN_BOUND} clocks"
