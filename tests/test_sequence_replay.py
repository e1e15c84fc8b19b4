"""The replay in benches/sequence.inc against the sequencer's RTL in Icarus."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPLAY = ROOT / "benches" / "sequence.inc"
WAKEUP = ROOT / "benches" / "wakeup.sp"
TRACKING_DECKS = [ROOT / "benches" / "tc.sp", ROOT / "benches" / "psrr.sp"]
SOURCES = {"core_on": "Vcore", "samp": "Vsamp", "gopen": "Vgopen", "boost": "Vboost",
           "bypass": "Vbypass", "bufen": "Vbufen"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NS = 1e-9
# en this far before or after a rising clock edge
EN_SKEW_NS = 1


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnumk]?)", text.strip(), re.I)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def factor(text, params):
    return params[text] if text in params else spice_number(text)


def evaluate(expression, params):
    """A PWL point such as {t_open+tclk} or {t_refresh+4.5*tclk}, in seconds."""
    body = expression.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    terms = re.split(r"(?<![eE])(?=[+-])", body.replace(" ", ""))
    total = 0.0
    for term in terms:
        if not term:
            continue
        sign = -1.0 if term[0] == "-" else 1.0
        product = re.fullmatch(r"([^*/]+)(?:([*/])([^*/]+))?", term.lstrip("+-"))
        if not product:
            raise ValueError(f"not a sum of products: {expression!r}")
        value = factor(product.group(1), params)
        if product.group(2) == "*":
            value *= factor(product.group(3), params)
        elif product.group(2) == "/":
            value /= factor(product.group(3), params)
        total += sign * value
    return total


def replay_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = spice_number(value)
    return params


def replay_waves(text, params):
    """Each source's PWL points, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    waves = {}
    for line in lines:
        match = re.match(r"(V\w+)\s+\S+\s+0\s+pwl\((.*)\)\s*$", line, re.I)
        if not match:
            continue
        tokens = match.group(2).split()
        if len(tokens) % 2:
            raise ValueError(f"{match.group(1)}: odd number of PWL entries")
        points = [(evaluate(tokens[i], params), evaluate(tokens[i + 1], params))
                  for i in range(0, len(tokens), 2)]
        if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
            raise ValueError(f"{match.group(1)}: PWL times go backwards")
        waves[match.group(1)] = points
    return waves


def transitions(points, high):
    """Start of every ramp between the rails, as (time, new level)."""
    edges = []
    for (time, value), (_, next_value) in zip(points, points[1:]):
        if value != next_value:
            if {value, next_value} != {0.0, high}:
                raise ValueError(f"PWL level {next_value} is neither rail")
            edges.append((time, int(next_value == high)))
    return edges


def replay_edges(text, **case):
    params = replay_params(text)
    params.update(case)
    params["vddd"] = 1.2
    waves = replay_waves(text, params)
    edges = {}
    for signal, source in SOURCES.items():
        if source not in waves or source + "b" not in waves:
            raise ValueError(f"the replay has no {source} or {source}b")
        edges[signal] = transitions(waves[source], params["vddd"])
        complement = [(time, 1 - level) for time, level in
                      transitions(waves[source + "b"], params["vddd"])]
        if complement != edges[signal]:
            raise ValueError(f"{source}b is not the complement of {source}")
    return edges


# RTL

@pytest.fixture(scope="module")
def trace_image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path_factory.mktemp("trace") / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" /
                    "peahold_seq_trace.sv"), str(ROOT / "rtl" / "peahold_seq.sv")], check=True)
    return image


def rtl_edges(image, en_ns, stop_ns, request_ns=None):
    """Each output's changes after en rises, as (time in s, level)."""
    command = ["vvp", "-n", str(image), f"+en_ns={en_ns}", f"+stop_ns={stop_ns}"]
    if request_ns is not None:
        command.append(f"+request_ns={request_ns}")
    log = subprocess.run(command, check=True, capture_output=True, text=True).stdout
    lines = [line for line in log.splitlines() if "$finish called" not in line]
    if lines[-1:] != ["end"]:
        raise RuntimeError(f"trace did not finish:\n{log}")
    edges = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"(\d+) (\w+) ([01])", line)
        if not match:
            raise RuntimeError(f"unknown output in trace: {line}")
        if int(match.group(1)) >= en_ns:
            edges.setdefault(match.group(2), []).append(
                (int(match.group(1)) * NS, int(match.group(3))))
    return edges


def marks(edges, en_time, reference, start, stop):
    """Edges between start and stop: those at en as ("en", 0), the others as offsets from
    the reference instant (the opening of a first wake, the core's turn-on of a refresh)."""
    found = {}
    for signal in SOURCES:
        found[signal] = []
        for time, level in edges.get(signal, []):
            if start <= time <= stop:
                if en_time is not None and abs(time - en_time) < 0.5 * NS:
                    found[signal].append(("en", 0.0, level))
                else:
                    found[signal].append(("", time - reference, level))
    return found


def rtl_first_wake(edges, en_time):
    opening = next(time for time, level in edges["samp"] if level == 0)
    return opening, marks(edges, en_time, opening, en_time, opening + 0.6e-6)


def rtl_refresh(edges, number):
    turn_on = [time for time, level in edges["core_on"] if level == 1][number]
    turn_off = next(time for time, level in edges["core_on"] if level == 0 and time > turn_on)
    return marks(edges, None, turn_on, turn_on, turn_off)


def differences(replay, rtl, tolerance=0.5 * NS):
    """Signals whose edges differ between the replay and the RTL."""
    found = []
    for signal in SOURCES:
        want, got = replay[signal], rtl[signal]
        if len(want) != len(got) or any(
                label_a != label_b or level_a != level_b or abs(time_a - time_b) > tolerance
                for (label_a, time_a, level_a), (label_b, time_b, level_b) in zip(want, got)):
            found.append(f"{signal}: replay {want}, RTL {got}")
    return found


def replay_first_wake(text, t_en, t_open):
    edges = replay_edges(text, t_en=t_en, t_open=t_open, t_refresh=1.0)
    return marks(edges, t_en, t_open, t_en, t_open + 0.6e-6)


def replay_refresh(text, t_refresh):
    edges = replay_edges(text, t_en=8e-6, t_open=11e-6, t_refresh=t_refresh)
    return marks(edges, None, t_refresh, t_refresh, t_refresh + 10e-6)


# the benches' cases

def deck_value(text, pattern, deck):
    values = set(re.findall(pattern, text))
    if len(values) != 1:
        raise ValueError(f"{deck}: {pattern} found {len(values)} values")
    return spice_number(values.pop())


def clock_period():
    """The replay's clock period, the tclk that the wakeup bench counts in."""
    return replay_params(REPLAY.read_text())["tclk"]


def deck_instant(text, name, deck):
    """A let in the deck of the form 'let NAME = TIME + CYCLES * tclk - TIME', in seconds."""
    formula = re.findall(rf"let {name} = (.+)", text)
    if len(formula) != 1:
        raise ValueError(f"{deck}: {name} found {len(formula)} times")
    return evaluate(formula[0].replace(" ", ""), {"tclk": clock_period()})


def wakeup_cases():
    """en and the tracking times of the wakeup bench's first wakes."""
    text = WAKEUP.read_text()
    cycles = re.search(r"foreach cycles ([\d ]+)\n", text)
    formula = re.search(r"let t_open_case = (\S+) \+ \$cycles \* tclk", text)
    if not cycles or not formula:
        raise ValueError("wakeup.sp: first-wake cases not found")
    t_en = deck_value(text, r"alterparam t_en=(\S+)", "wakeup.sp")
    if spice_number(formula.group(1)) != t_en:
        raise ValueError("wakeup.sp: tracking is not counted from t_en")
    return t_en, [int(value) * clock_period() for value in cycles.group(1).split()]


@pytest.fixture(scope="module")
def rtl_tracking(trace_image):
    """en to the first opening with en just before and just after the wakeup bench's edge."""
    t_en, _ = wakeup_cases()
    en_ns = round(t_en / NS)
    assert en_ns % 500 == 0, "the wakeup bench's en must sit on a clock edge"
    tracking = {}
    for skew in (-EN_SKEW_NS, EN_SKEW_NS):
        en_time = (en_ns + skew) * NS
        edges = rtl_edges(trace_image, en_ns + skew, en_ns + 6000)
        opening, wake = rtl_first_wake(edges, en_time)
        tracking[skew] = (opening - en_time, wake)
    return tracking


def test_wakeup_cases_are_the_rtl_phases(rtl_tracking):
    _, tracking = wakeup_cases()
    rtl = sorted(time for time, _ in rtl_tracking.values())
    assert sorted(tracking) == pytest.approx(rtl, abs=2 * EN_SKEW_NS * NS)


def test_other_benches_track_as_the_rtl(rtl_tracking):
    rtl = [time for time, _ in rtl_tracking.values()]
    for deck in TRACKING_DECKS:
        text = deck.read_text()
        tracking = (deck_value(text, r"alterparam t_open=(\S+)", deck.name)
                    - deck_value(text, r"alterparam t_en=(\S+)", deck.name))
        assert min(abs(tracking - time) for time in rtl) <= 2 * EN_SKEW_NS * NS, deck.name


@pytest.mark.parametrize("skew", [-EN_SKEW_NS, EN_SKEW_NS])
def test_first_wake_matches_rtl(rtl_tracking, skew):
    t_en, _ = wakeup_cases()
    tracking, rtl = rtl_tracking[skew]
    replay = replay_first_wake(REPLAY.read_text(), t_en, t_en + round(tracking / 0.5e-6) * 0.5e-6)
    assert differences(replay, rtl) == []


def test_refresh_matches_rtl(trace_image):
    replay = replay_refresh(REPLAY.read_text(), 31e-6)

    # timed refresh, and one on request
    timed = rtl_refresh(rtl_edges(trace_image, 8100, 520_000), 1)
    assert differences(replay, timed) == []
    requested = rtl_refresh(rtl_edges(trace_image, 8100, 40_000, request_ns=20_100), 1)
    assert differences(replay, requested) == []


def test_wakeup_reads_before_the_events():
    """The refresh's core is read just before its opening, and the reference just before
    the boost ends."""
    text = WAKEUP.read_text()
    refresh_section = text[text.index("* refresh "):]
    t_refresh = deck_value(refresh_section, r"alterparam t_refresh=(\S+)", "wakeup.sp")
    assert re.search(r"set refresh_open = \$&t_refresh_open\n", refresh_section)
    assert re.search(r"vbg_refresh find v\(xdut\.vbg\) at=\$refresh_open\n", refresh_section)
    read = deck_instant(refresh_section, "t_refresh_open", "wakeup.sp")
    replay = replay_refresh(REPLAY.read_text(), t_refresh)
    opening = t_refresh + next(time for _, time, level in replay["samp"] if level == 0)
    assert opening - 50 * NS <= read < opening

    reference = text[:text.index("foreach start")]
    t_open = deck_value(reference, r"alterparam t_open=(\S+)", "wakeup.sp")
    assert re.search(r"set settled_at = \$&t_settled\n", reference)
    assert re.search(r"vbg_settled find v\(xdut\.vbg\) at=\$settled_at\n", reference)
    read = deck_instant(reference, "t_settled", "wakeup.sp")
    wake = replay_first_wake(REPLAY.read_text(), 8e-6, t_open)
    boost_end = t_open + next(time for label, time, level in wake["boost"] if level == 0)
    assert boost_end - 50 * NS <= read < boost_end


# the test's own cases

def test_a_shifted_edge_is_found(rtl_tracking):
    t_en, _ = wakeup_cases()
    tracking, rtl = rtl_tracking[-EN_SKEW_NS]
    shifted = (REPLAY.read_text().replace("{t_open+tclk}", "{t_open+1.5*tclk}")
               .replace("{t_open+tclk+edge}", "{t_open+1.5*tclk+edge}"))
    replay = replay_first_wake(shifted, t_en, t_en + round(tracking / 0.5e-6) * 0.5e-6)
    assert [found.split(":")[0] for found in differences(replay, rtl)] == ["core_on"]


def test_a_control_and_its_complement_must_agree():
    swapped = REPLAY.read_text().replace(
        "Vsamp samp_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd}",
        "Vsamp samp_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0")
    with pytest.raises(ValueError):
        replay_refresh(swapped, 31e-6)


def test_a_garbled_replay_fails():
    garbled = REPLAY.read_text().replace("{t_open+tclk/2}", "{t_open+tclk/2q}")
    with pytest.raises(ValueError):
        replay_first_wake(garbled, 8e-6, 11e-6)
    with pytest.raises(ValueError):
        replay_first_wake(REPLAY.read_text().replace("Vgopenb", "Vguardb"), 8e-6, 11e-6)
