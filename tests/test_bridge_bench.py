import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bridge.sp"
STAND_INS = ROOT / "tests" / "cases" / "bridge_stand_ins.spice"

VDD = 1.8
CODES = range(8)
EQUAL = (-0.3, -0.1, 0.1, 0.3)
OFFSET = 0.05        # V added to every level, so the middle of the outer levels is not 0
TOL = 1e-3           # the deck's limit on the spread of a level's visits, of the outer swing
DRIFT_TOL = 2e-3     # and on a level's move over the last half of its symbol

# One level of each table moved so that one term of the ratio sets it, each to its own answer:
# 3 ES1 = 0.80, 2 - 3 ES1 = 0.84, 3 ES2 = 0.88 and 2 - 3 ES2 = 0.92 (ES1 = 0.08 / 0.3 and so on).
TERMS = {
    "3 es1": ((-0.3, -0.08, 0.1, 0.3), 0.80),
    "2 - 3 es1": ((-0.3, -0.116, 0.1, 0.3), 0.84),
    "3 es2": ((-0.3, -0.1, 0.088, 0.3), 0.88),
    "2 - 3 es2": ((-0.3, -0.1, 0.108, 0.3), 0.92),
}


def shifted(levels, offset=OFFSET):
    return tuple(level + offset for level in levels)


def table(**rows):
    """Levels at every code: EQUAL, shifted, unless a row code<N> gives its own."""
    return {code: rows.get(f"code{code}", shifted(EQUAL)) for code in CODES}


# DECK

def stand_in_parameters(levels, changes):
    values = {"vdd": VDD, "vcm": 0.9, "tau": 1e-9, "tmem": 1e-6, "gmem": 0, "abort_code": -1, "abort_at": 1,
              "ripple": 0, "period": 80e-9}
    for code, row in levels.items():
        values.update({f"lev{code}{symbol}": level for symbol, level in enumerate(row)})
    values.update(changes)
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed to run the bridge deck"
    title, body = DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    stand_ins = STAND_INS.read_text()
    runs = {}

    def run(levels, **changes):
        text = "\n".join([title, stand_in_parameters(levels, changes), stand_ins, body])
        if text not in runs:
            folder = tmp_path_factory.mktemp("bridge")
            (folder / "bridge.cir").write_text(text)
            result = subprocess.run(["ngspice", "-b", "bridge.cir"], cwd=folder,
                                    capture_output=True, text=True, timeout=120)
            runs[text] = result.returncode, result.stdout, result.stdout + result.stderr
        return runs[text]

    return run


def read_ratios(text):
    """rlm_code under each "code N" line, and the one rlm line."""
    codes = {}
    worst = None
    key = None
    for line in text.splitlines():
        line = line.strip()
        header = re.match(r"^code (\d+)$", line)
        if header:
            key = int(header.group(1))
            if key in codes:
                raise ValueError(f"code {key} printed twice")
            codes[key] = None
            continue
        match = re.match(r"^(rlm_code|rlm)\s*=\s*(.*)$", line)
        if not match:
            continue
        name, value = match.groups()
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value}")
        if name == "rlm":
            if worst is not None:
                raise ValueError("rlm printed twice")
            worst = number
        elif key is None:
            raise ValueError("rlm_code printed before any code")
        elif codes[key] is not None:
            raise ValueError(f"rlm_code printed twice at code {key}")
        else:
            codes[key] = number
    return codes, worst


def measured(run_deck, levels, **changes):
    returncode, stdout, log = run_deck(levels, **changes)
    assert returncode == 0, log
    codes, worst = read_ratios(stdout)
    assert sorted(codes) == list(CODES), log
    assert worst is not None, log
    return codes, worst


def failed(run_deck, levels, message, **changes):
    """The deck stops with an error and prints no rlm; returns the codes it finished first."""
    returncode, stdout, log = run_deck(levels, **changes)
    assert returncode != 0, log
    assert message.lower() in stdout.lower(), log
    codes, worst = read_ratios(stdout)
    assert worst is None, log
    return {code: value for code, value in codes.items() if value is not None}


# KNOWN ANSWERS

def ratio(levels):
    l0, l1, l2, l3 = levels
    mid = (l0 + l3) / 2
    es1 = (l1 - mid) / (l0 - mid)
    es2 = (l2 - mid) / (l3 - mid)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


@pytest.mark.parametrize("term", TERMS)
def test_known_ratios_by_hand(term):
    levels, answer = TERMS[term]
    assert ratio(levels) == pytest.approx(answer, abs=1e-12)
    assert ratio(shifted(levels)) == pytest.approx(answer, abs=1e-12)
    assert ratio(EQUAL) == pytest.approx(1, abs=1e-12)


def test_equal_levels_read_one(run_deck):
    codes, worst = measured(run_deck, table())
    for code in CODES:
        assert codes[code] == pytest.approx(1, abs=1e-5), code
    assert worst == pytest.approx(1, abs=1e-5)


@pytest.mark.parametrize("first", [0, 4], ids=["worst code first", "worst code last"])
def test_each_term_at_its_own_code_and_the_worst_code(run_deck, first):
    # codes first to first + 3 hold the four terms, whose answers rise with the code when first is 0 and
    # fall when it is 4, so the worst (0.80) is at code 0 or code 7; the other codes read 1
    order = list(TERMS) if first == 0 else list(reversed(TERMS))
    rows = {f"code{first + k}": shifted(TERMS[term][0]) for k, term in enumerate(order)}
    codes, worst = measured(run_deck, table(**rows))
    for code in CODES:
        if first <= code < first + 4:
            expected = TERMS[order[code - first]][1]
        else:
            expected = 1
        assert codes[code] == pytest.approx(expected, abs=1e-5), code
    assert worst == pytest.approx(0.80, abs=1e-5)
    assert min(codes, key=codes.get) == (0 if first == 0 else 7)


def test_unequal_outer_levels_and_every_code_its_own(run_deck):
    # every code's own table, with the outer levels unequal about 0, so a wrong middle, a swapped level
    # or a slew code bit read in another place changes the answers
    rows = {f"code{code}": (-0.32 + 0.004 * code, -0.1 - 0.003 * code, 0.09 + 0.002 * code, 0.28 + 0.005 * code)
            for code in CODES}
    levels = table(**rows)
    codes, worst = measured(run_deck, levels)
    expected = {code: ratio(levels[code]) for code in CODES}
    assert len({round(value, 4) for value in expected.values()}) == 8
    for code in CODES:
        assert codes[code] == pytest.approx(expected[code], abs=1e-5), code
    assert worst == pytest.approx(min(expected.values()), abs=1e-5)


def test_slow_but_settled_levels_are_read_at_the_end(run_deck):
    # a 2 ns lag leaves 1e-4 of a step half a symbol in and nothing at the end
    rows = {"code3": shifted(TERMS["3 es1"][0])}
    codes, worst = measured(run_deck, table(**rows), tau=2e-9)
    assert codes[3] == pytest.approx(0.80, abs=1e-5)
    assert worst == pytest.approx(0.80, abs=1e-5)


# FAILURES

def test_missing_lsb_unit_stops_the_deck(run_deck):
    # at code 5 the LSB unit gives nothing, so levels 0 and 1, and 2 and 3, are the same
    rows = {"code5": shifted((-0.2, -0.2, 0.2, 0.2))}
    finished = failed(run_deck, table(**rows), "levels out of order at code 5")
    assert sorted(finished) == [0, 1, 2, 3, 4]


def test_swapped_level_stops_the_deck(run_deck):
    rows = {"code2": shifted((-0.1, -0.3, 0.1, 0.3))}
    finished = failed(run_deck, table(**rows), "levels out of order at code 2")
    assert sorted(finished) == [0, 1]


def test_unsettled_levels_stop_the_deck(run_deck):
    # a 10 ns lag moves a level by about 12% of its step over the last half of a symbol
    finished = failed(run_deck, table(), "levels not settled at code 0", tau=10e-9)
    assert finished == {}


def level_shares(stdout):
    return [tuple(float(value) for value in match) for match in re.findall(
        r"largest move over a half symbol (\S+) and between visits (\S+) of the swing", stdout)]


def test_level_that_follows_its_history_stops_the_deck(run_deck):
    # 2% of a 1 us memory: each level moves little within its symbol, but its visits differ
    returncode, stdout, log = run_deck(table(), gmem=0.02)
    failed(run_deck, table(), "levels not settled at code 0", gmem=0.02)
    (move, spread), = level_shares(stdout)
    assert move < TOL < spread


def test_level_still_moving_at_its_end_stops_the_deck(run_deck):
    # a 2 mV cosine with the symbol's period: every reading at a symbol's end is 2 mV up, so the levels'
    # visits agree, but half a symbol earlier each is 2 mV down, 4 mV or 0.0067 of the swing away
    returncode, stdout, log = run_deck(table(), ripple=2e-3)
    failed(run_deck, table(), "levels not settled at code 0", ripple=2e-3)
    (move, spread), = level_shares(stdout)
    assert move == pytest.approx(4e-3 / 0.6, rel=1e-3)
    assert move > DRIFT_TOL
    assert spread < TOL


@pytest.mark.parametrize("code, start, message", [
    (7, 780e-9, "level of symbol 3 ending at 8e-07 s not read at code 7"),
    (3, -1, "level of symbol 3 ending at 8e-08 s not read at code 3"),
], ids=["during the last symbol", "before the first"])
def test_transient_that_ends_early_stops_the_deck(run_deck, code, start, message):
    # ngspice ends a transient whose source turns to nan and still exits with 0
    finished = failed(run_deck, table(), message, abort_code=code, abort_at=start)
    assert sorted(finished) == list(range(code))


def test_level_out_of_range_stops_the_deck(run_deck):
    rows = {"code4": shifted((-0.3, -0.1, 0.1, 50))}
    finished = failed(run_deck, table(**rows), "level of symbol 3 ending at 8e-08 s not read at code 4")
    assert sorted(finished) == [0, 1, 2, 3]


@pytest.mark.parametrize("text", [
    "code 0\nrlm_code = 0.99x\n",
    "code 0\nrlm_code = nan\n",
    "code 0\nrlm_code =\n",
    "code 0\nrlm_code = 0.99\nrlm_code = 0.98\n",
    "rlm_code = 0.99\ncode 0\n",
    "code 0\ncode 0\n",
    "rlm = 0.99\nrlm = 0.98\n",
    "rlm = inf\n",
])
def test_garbled_ratios_fail(text):
    with pytest.raises(ValueError):
        read_ratios(text)


# PATTERN AND LOAD

def control_value(text, name):
    return re.search(rf"^set {name} = (.*)$", text, re.MULTILINE).group(1)


def sources(text):
    """Each PWL source's points, its continuation lines joined, with {vlo} as 0 and {vhi} as 1."""
    joined = re.sub(r"\n\+", "", text)
    found = {}
    for name, points in re.findall(r"^(v\w+) \w+ 0 pwl\((.*)\)$", joined, re.MULTILINE):
        words = points.replace("{vlo}", "0").replace("{vhi}", "1").split()
        times = [float(word.replace("n", "e-9")) for word in words[0::2]]
        found[name] = (times, [float(word) for word in words[1::2]])
    return found


def value_at(points, time):
    times, values = points
    return next(value for at, value in reversed(list(zip(times, values))) if at <= time)


def test_sources_play_the_control_sections_symbols():
    text = DECK.read_text()
    symbols = [int(word) for word in control_value(text, "symbols").strip("( )").split()]
    tsym = float(control_value(text, "tsym"))
    assert float(control_value(text, "tstop")) == pytest.approx(len(symbols) * tsym)
    found = sources(text)
    assert sorted(found) == ["vln", "vlp", "vmn", "vmp"]
    played = []
    for k in range(len(symbols)):
        # half a symbol in, and just before the end, where the deck reads
        for time in ((k + 0.5) * tsym, (k + 1) * tsym - 50e-12):
            msb, lsb = value_at(found["vmp"], time), value_at(found["vlp"], time)
            assert value_at(found["vmn"], time) == 1 - msb
            assert value_at(found["vln"], time) == 1 - lsb
        played.append(int(2 * msb + lsb))
    assert played == symbols
    before = {symbols[0]: {"start"}}
    for previous, symbol in zip(symbols, symbols[1:]):
        before.setdefault(symbol, set()).add(previous)
    assert all(len(before.get(symbol, ())) >= 2 for symbol in range(4)), before


def test_every_gate_input_and_pad_load():
    text = DECK.read_text()
    for gate, source in (("m0p", "msbp"), ("m0n", "msbn"), ("m1p", "msbp"), ("m1n", "msbn"),
                         ("lp", "lsbp"), ("ln", "lsbn")):
        assert re.search(rf"^r{gate} {source} {gate} {{rpre}}$", text, re.MULTILINE), gate
    assert re.search(r"^rload padp padn 100$", text, re.MULTILINE)
    assert re.search(r"^cpadp padp 0 200f$", text, re.MULTILINE)
    assert re.search(r"^cpadn padn 0 200f$", text, re.MULTILINE)
    assert re.search(r"^xdut m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd 0 tx_driver$", text, re.MULTILINE)
