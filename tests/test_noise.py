"""Tests of the noise figure reader"""
import math
import os
import re
import subprocess

import numpy as np
import pytest

from astavi import kit, noise
from conftest import ROOT, number

CASES = ROOT / "tests" / "cases"
DECK = CASES / "noise_series_resistor.sp"
BENCH = ROOT / "benches" / "noise.sp"
LIMITS = ROOT / "signoff" / "balun_lna.limits.toml"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

needs_ngspice = pytest.mark.usefixtures("ngspice_on_path")


def elements(text):
    """Elements of a deck outside its control block, as {name: (nodes, rest of the line)}"""
    found, inside = {}, False
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".control":
            inside = True
        elif first == ".endc":
            inside = False
        elif not inside and not first.startswith("."):
            found[first] = ([node.lower() for node in words[1:3]], words[3:])
    return found


def control(text):
    """Lines of a deck's control block, stripped"""
    lines = [line.strip() for line in text.splitlines()]
    start, end = lines.index(".control"), lines.index(".endc")
    return [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def sweep(line):
    """The parts of a noise line: output, input source, kind, points, start, stop, points per summary"""
    match = re.fullmatch(r"noise\s+(v\([^)]*\))\s+(\S+)\s+(lin|dec|oct)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(\S+))?",
                         line, re.I)
    assert match, f"{line!r} is not a noise line"
    return match.groups()


def write_raw(path, vectors, title="* noise test", flags="real"):
    """Write vectors as a one-plot ASCII rawfile, laid out as ngspice writes it"""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: Tue Dec 22 12:00:00  2026",
             "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'frequency' if name == 'frequency' else 'voltage-density'}")
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = f"{vectors[name][point]:.15e}"
            lines.append(f" {point}\t{value}" if index == 0 else f"\t{value}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(frequency, powers, total_scale=1.0):
    """A .noise plot from each element's output-noise power, with a thermal part per element

    powers maps an element (rs, n.xdut.xmin.nsg13_lv_nmos) to its power at each
    frequency; the output total is their sum times total_scale.
    """
    vectors = {}
    for element, power in powers.items():
        density = np.sqrt(np.broadcast_to(np.asarray(power, dtype=float), frequency.shape))
        vectors[f"onoise_{element}"] = density
        vectors[f"onoise_{element}_thermal"] = density
    total = np.sqrt(total_scale * sum(np.broadcast_to(power, frequency.shape) for power in powers.values()))
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = 2 * total
    return {"frequency": frequency, **dict(sorted(vectors.items()))}


def band(points=11, low=noise.BAND_HZ[0], high=noise.BAND_HZ[1]):
    return np.linspace(low, high, points)


def run_ngspice(deck):
    """Run a deck in batch mode in its own folder with one thread, and read its noise.raw"""
    print(f"running ngspice -b {deck.name} in {deck.parent}")
    kit.init_file(deck.parent, kit=False)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    return deck.parent / "noise.raw"


def run_main(folder, monkeypatch, capsys):
    """Run the post script on a folder, as signoff does, and return its code and output"""
    # Show the progress lines first
    earlier = capsys.readouterr()
    with capsys.disabled():
        print(earlier.out, end="")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = noise.main()
    captured = capsys.readouterr()
    with capsys.disabled():
        print(f"post script returned {code}; stderr: {captured.err.strip()}")
    return code, captured.out, captured.err


def printed(out):
    """The 'name = value' lines of the post script's output"""
    return dict(re.findall(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$", out, re.M))


# Run the series-resistor deck as the bench runs the block

@needs_ngspice
@pytest.mark.parametrize("celsius", [27, 85])
def test_series_resistor_matches_hand(tmp_path, celsius, monkeypatch, capsys):
    text = DECK.read_text()
    parts = elements(text)
    source_resistor, series, load = (number(parts[name][1][0]) for name in (noise.SOURCE, "rser", "rload"))
    assert not re.search(r"^\.temp", text, re.M | re.I), "the temperature is set by the test"

    # Work out the noise factor from the resistor values
    factor = 1 + series / source_resistor + (source_resistor + series) ** 2 / (source_resistor * load)
    hand_db = 10 * math.log10(factor)
    kelvin = celsius + KELVIN
    division = load / (source_resistor + series + load)
    hand_source = math.sqrt(4 * BOLTZMANN * kelvin * source_resistor) * division
    hand_shares = {noise.SOURCE: 100 / factor, "rser": 100 * series / source_resistor / factor,
                   "rload": 100 * (source_resistor + series) ** 2 / (source_resistor * load) / factor}
    tolerance = 0.02
    print(f"checking the series resistor at {celsius} C: Rs {source_resistor:g}, R {series:g}, RL {load:g} ohm, "
          f"F {factor:.4g} = {hand_db:.3f} dB, source part {hand_source:.4e} V/sqrt(Hz)")
    assert tolerance < 10 * math.log10(2), "the tolerance must catch a factor of 2"
    assert tolerance < 10 * math.log10(kelvin / 290), "the tolerance must catch a source part at 290 K"

    # Run it at the temperature
    deck = tmp_path / DECK.name
    deck.write_text(text.replace(".control", f".temp {celsius}\n.control", 1))
    raw = run_ngspice(deck)
    vectors = noise.read_raw(raw)
    result = noise.figures(vectors)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    print(out.strip())
    assert code == 0, err
    print(f"nf_max_db: astavi {result['nf_max_db']:.4f} dB, hand {hand_db:.4f} dB; "
          f"onoise_rs at 3 GHz {vectors['onoise_rs'][-1]:.4e} V/sqrt(Hz); shares {result['shares']}")
    assert result["nf_max_db"] == pytest.approx(hand_db, abs=tolerance)
    assert float(printed(out)["nf_max_db"]) == pytest.approx(hand_db, abs=tolerance)
    assert np.allclose(vectors[f"onoise_{noise.SOURCE}"], hand_source, rtol=0.005, atol=0)
    shares = dict(result["shares"])
    assert sum(shares.values()) == pytest.approx(100, abs=0.01)
    assert set(shares) == set(hand_shares)
    for name, share in hand_shares.items():
        assert shares[name] == pytest.approx(share, abs=0.1), name


def test_deck_runs_as_the_bench():
    # Compare the control blocks
    print("checking that the series-resistor deck has the bench's control lines")
    bench, deck = control(BENCH.read_text()), control(DECK.read_text())
    assert len(bench) == len(deck)
    for bench_line, deck_line in zip(bench, deck):
        if bench_line.lower().startswith("noise"):
            assert sweep(bench_line)[1:] == sweep(deck_line)[1:]
        else:
            assert bench_line == deck_line


@needs_ngspice
def test_writer_matches_ngspice(tmp_path):
    # Write back ngspice's file
    print("checking that the test's rawfile writer lays out the file as ngspice does")
    deck = tmp_path / DECK.name
    deck.write_text(DECK.read_text())
    written = run_ngspice(deck).read_text().splitlines()
    title = written[0].split(":", 1)[1].strip()
    again = write_raw(tmp_path / "again.raw", noise.read_raw(tmp_path / "noise.raw"), title=title)
    kept = [line for line in written if not line.startswith(("Date:", "Command:"))]
    assert [line for line in again.read_text().splitlines() if not line.startswith(("Date:", "Command:"))] == kept


# Map vector names of the real format to their instances

@pytest.mark.parametrize("vector, instance", [
    ("onoise_rs", "rs"),
    ("onoise_n.xdut.xmin.nsg13_lv_nmos", "xdut.xmin"),
    ("onoise_q.xdut.xcore.xqcb1.qnpn13g2", "xdut.xcore.xqcb1"),
    ("onoise_r.xdut.xcore.xqcb1.rsub", "xdut.xcore.xqcb1"),
    ("onoise_n.xdut.xcore.xmsce1.nsg13_lv_nmos", "xdut.xcore.xmsce1"),
    ("onoise_n.xdut.xcore.xmsce10.nsg13_lv_nmos", "xdut.xcore.xmsce10"),
])
def test_device(vector, instance):
    print(f"checking that {vector} belongs to {instance}")
    assert noise.device(vector) == instance


WHOLE = ["onoise_rs", "onoise_n.xdut.xmin.nsg13_lv_nmos", "onoise_q.xdut.xcore.xqcb1.qnpn13g2",
         "onoise_r.xdut.xcore.xqcb1.rsub", "onoise_n.xdut.xcore.xrcb1.nr1",
         "onoise_n.xdut.xcore.xmsce1.nsg13_lv_nmos", "onoise_n.xdut.xcore.xmsce10.nsg13_lv_nmos"]
SOURCES = ["onoise_rs_1overf", "onoise_rs_thermal", "onoise_n.xdut.xmin.nsg13_lv_nmos_flicker",
           "onoise_n.xdut.xmin.nsg13_lv_nmos_idid", "onoise_q.xdut.xcore.xqcb1.qnpn13g2_ic",
           "onoise_q.xdut.xcore.xqcb1.qnpn13g2_rs", "onoise_r.xdut.xcore.xqcb1.rsub_1overf",
           "onoise_n.xdut.xcore.xrcb1.nr1_body thermal noise",
           "onoise_n.xdut.xcore.xrcb1.nr1_end 1 parasitic shot noise",
           "onoise_n.xdut.xcore.xmsce1.nsg13_lv_nmos_idid", "onoise_n.xdut.xcore.xmsce10.nsg13_lv_nmos_idid"]


@pytest.mark.parametrize("order", ["sorted", "reversed"])
def test_totals_keep_elements(order):
    print(f"checking that totals() keeps each element's total and drops its sources, names {order}")
    names = sorted(["frequency", "inoise_spectrum", "onoise_spectrum", *WHOLE, *SOURCES])
    if order == "reversed":
        names.reverse()
    vectors = {name: np.ones(3) for name in names}
    assert set(noise.totals(vectors)) == set(WHOLE)


@pytest.mark.parametrize("kept, dropped", [("xmsce1", "xmsce10"), ("xmsce10", "xmsce1")])
def test_totals_keep_array_units_apart(kept, dropped):
    print(f"checking that {kept} is a total of its own without {dropped}")
    names = [f"onoise_n.xdut.xcore.{unit}.nsg13_lv_nmos{part}" for unit in (kept, dropped) for part in ("", "_idid")]
    vectors = {name: np.ones(3) for name in names}
    assert set(noise.totals(vectors)) == {names[0], names[2]}
    del vectors[names[2]], vectors[names[3]]
    assert set(noise.totals(vectors)) == {names[0]}


# Pick the worst frequency and the largest shares

SOURCE_POWER = 1e-19
PEAKS = {"first": 2 - 0.1 * np.arange(11), "last": 1 + 0.1 * np.arange(11),
         "middle": 2 - 0.1 * np.abs(np.arange(11) - 4) - 0.01 * np.arange(11)}


@pytest.mark.parametrize("where", PEAKS)
def test_worst_frequency(tmp_path, where):
    excess = PEAKS[where]
    frequency = band(len(excess))
    peak = int(np.flatnonzero(excess == excess.max())[0])
    assert np.sum(excess == excess.max()) == 1
    hand_db = 10 * math.log10(1 + excess[peak])
    print(f"checking that the NF is worst at the {where} point, {frequency[peak] / 1e9:g} GHz, {hand_db:.3f} dB")
    vectors = plot(frequency, {noise.SOURCE: SOURCE_POWER, "n.xdut.xmin.nsg13_lv_nmos": excess * SOURCE_POWER})
    result = noise.figures(noise.read_raw(write_raw(tmp_path / "noise.raw", vectors)))
    assert result["nf_max_db"] == pytest.approx(hand_db, abs=1e-9)
    assert result["nf_worst_ghz"] == pytest.approx(frequency[peak] / 1e9, rel=1e-12)


MODELS = {"xmin": "nsg13_lv_nmos", "xmip": "nsg13_lv_pmos"}


@pytest.mark.parametrize("larger, smaller", [("xmin", "xmip"), ("xmip", "xmin")])
def test_largest_shares(tmp_path, larger, smaller):
    # Reverse the order at 0.5 GHz
    print(f"checking that {larger} ranks above {smaller} at 3 GHz")
    frequency = band()
    ramp = np.linspace(0, 1, len(frequency))
    powers = {noise.SOURCE: np.full(len(frequency), SOURCE_POWER),
              f"n.xdut.{larger}.{MODELS[larger]}": SOURCE_POWER * (2 + ramp),
              f"n.xdut.{smaller}.{MODELS[smaller]}": SOURCE_POWER * (3 - ramp)}
    result = noise.figures(noise.read_raw(write_raw(tmp_path / "noise.raw", plot(frequency, powers))))
    last = {noise.device(f"onoise_{name}"): power[-1] for name, power in powers.items()}
    total = sum(last.values())
    print(f"shares: {result['shares']}")
    assert [name for name, _ in result["shares"]] == [f"xdut.{larger}", f"xdut.{smaller}", noise.SOURCE]
    for name, share in result["shares"]:
        assert share == pytest.approx(100 * last[name] / total, rel=1e-9)


@pytest.mark.parametrize("larger, smaller", [("xmsce1", "xmsce10"), ("xmsce10", "xmsce1")])
def test_array_units_ranked_apart(tmp_path, larger, smaller):
    print(f"checking that {larger} and {smaller} get shares of their own, {larger} the larger")
    frequency = band()
    powers = {noise.SOURCE: SOURCE_POWER, f"n.xdut.xcore.{larger}.nsg13_lv_nmos": 3 * SOURCE_POWER,
              f"n.xdut.xcore.{smaller}.nsg13_lv_nmos": 2 * SOURCE_POWER}
    result = noise.figures(noise.read_raw(write_raw(tmp_path / "noise.raw", plot(frequency, powers))))
    print(f"shares: {result['shares']}")
    total = sum(power for power in powers.values())
    assert [name for name, _ in result["shares"]] == [f"xdut.xcore.{larger}", f"xdut.xcore.{smaller}", noise.SOURCE]
    assert [share for _, share in result["shares"]] == pytest.approx(
        [100 * powers[name] / total for name in list(powers)[1:] + [noise.SOURCE]], rel=1e-9)


@pytest.mark.parametrize("single", [20.0, 30.0])
def test_arrays(single):
    units = {"xdut.xcore.xqce1": 10.0, "xdut.xcore.xqce2": 15.0}
    shares = {**units, "xdut.xmip": single}
    summed = sum(units.values())
    print(f"checking that arrays() sums xqce1 and xqce2 to {summed:g} and leaves xmip at {single:g}")
    expected = sorted([("xdut.xcore.xqce*", summed), ("xdut.xmip", single)], key=lambda item: -item[1])
    assert noise.arrays(shares) == expected


# Fail on missing or garbled input

def good(tmp_path, **changes):
    """A valid plot of the band, written to tmp_path/noise.raw, with its vectors changed"""
    frequency = changes.pop("frequency", band())
    vectors = plot(frequency, {noise.SOURCE: SOURCE_POWER, "n.xdut.xmin.nsg13_lv_nmos": 2 * SOURCE_POWER},
                   total_scale=changes.pop("total_scale", 1.0))
    for name, value in changes.items():
        if value is None:
            del vectors[name]
        else:
            vectors[name] = value
    return write_raw(tmp_path / "noise.raw", vectors)


def edited(tmp_path, edit):
    path = good(tmp_path)
    path.write_text(edit(path.read_text()))


def renamed_source(tmp_path):
    path = good(tmp_path)
    path.write_text(path.read_text().replace(f"\tonoise_{noise.SOURCE}", "\tonoise_rin"))


def zero_source(tmp_path):
    # Zero the source mid-band
    source = np.full(11, math.sqrt(SOURCE_POWER))
    source[5] = 0.0
    good(tmp_path, **{f"onoise_{noise.SOURCE}": source})


def last_value(text, replacement):
    lines = text.splitlines()
    lines[-2] = f"\t{replacement}"
    return "\n".join(lines) + "\n"


FAILURES = {
    "a missing file": (lambda tmp_path: None, "no such rawfile"),
    "an empty file": (lambda tmp_path: (tmp_path / "noise.raw").write_text(""), "empty"),
    "no Values section": (lambda tmp_path: edited(tmp_path, lambda text: text[:text.index("Values:")]),
                          "no Variables or Values section"),
    "a truncated Values section": (lambda tmp_path: edited(tmp_path, lambda text: "\n".join(
        text.splitlines()[:-4]) + "\n"), r"numbers, \d+ expected"),
    "a non-numeric value": (lambda tmp_path: edited(tmp_path, lambda text: last_value(text, "1.2e-O9")),
                            "not a number"),
    "a nan": (lambda tmp_path: edited(tmp_path, lambda text: last_value(text, "nan")), "not finite"),
    "Flags: complex": (lambda tmp_path: edited(tmp_path, lambda text: text.replace(
        "Flags: real", "Flags: complex")), "complex"),
    "no onoise_rs vector": (renamed_source, f"onoise_{noise.SOURCE}"),
    "no onoise_spectrum": (lambda tmp_path: good(tmp_path, onoise_spectrum=None), noise.TOTAL),
    "a band from 0.5 to 2.95 GHz": (lambda tmp_path: good(tmp_path, frequency=band(high=2.95e9)),
                                    r"0\.5 to 2\.95 GHz"),
    "a band from 0.45 to 3 GHz": (lambda tmp_path: good(tmp_path, frequency=band(low=0.45e9)),
                                  r"0\.45 to 3 GHz"),
    "a source part of zero": (zero_source, "no output noise"),
    "a total power 10 % above the devices'": (lambda tmp_path: good(tmp_path, total_scale=1.10), "add up"),
    "a total power 1.1 % above the devices'": (lambda tmp_path: good(tmp_path, total_scale=1.011), "add up"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failing_input(tmp_path, case, monkeypatch, capsys):
    make, message = FAILURES[case]
    print(f"checking that {case} fails with a message matching {message!r}")
    make(tmp_path)
    with pytest.raises(noise.NoiseError, match=message) as error:
        noise.figures(noise.read_raw(tmp_path / "noise.raw"))
    print(f"NoiseError: {error.value}")
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert not printed(out), out
    assert re.search(message, err), err


def test_total_just_inside_the_sum_check(tmp_path, monkeypatch, capsys):
    print("checking that a total power 0.9 % above the devices still passes the 1 % check")
    good(tmp_path, total_scale=1.009)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert "nf_max_db" in printed(out)


@needs_ngspice
def test_binary_rawfile_fails(tmp_path, monkeypatch, capsys):
    print("checking that a binary rawfile, written without set filetype=ascii, fails with NoiseError")
    deck = tmp_path / DECK.name
    deck.write_text("\n".join(line for line in DECK.read_text().splitlines() if "filetype" not in line) + "\n")
    raw = run_ngspice(deck)
    assert b"Binary:" in raw.read_bytes()
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed(out)


def test_no_points_fails(tmp_path, monkeypatch, capsys):
    print("checking that a rawfile of no points fails with NoiseError")
    write_raw(tmp_path / "noise.raw", {name: np.array([]) for name in plot(band(), {noise.SOURCE: 1.0})})
    with pytest.raises(noise.NoiseError):
        noise.figures(noise.read_raw(tmp_path / "noise.raw"))
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed(out)


# Check that the bench and the reader agree

def test_bench_matches_reader():
    text = BENCH.read_text()
    header = LIMITS.read_text()
    ohms = number(re.search(r"ideal (\S+) ohm ports", header)[1])
    measured = re.search(r"\.noise at (v\([^)]*\))", header)[1]
    print(f"checking that benches/noise.sp sweeps {noise.BAND_HZ}, measures {measured} "
          f"and has a {ohms:g} ohm source resistor {noise.SOURCE}")

    # Read the noise line
    lines = control(text)
    found = [line for line in lines if re.match(r"noise\s", line, re.I)]
    assert len(found) == 1, found
    output, source, kind, points, start, stop, summary = sweep(found[0])
    assert (number(start), number(stop)) == noise.BAND_HZ
    assert output.replace(" ", "").lower() == measured.replace(" ", "").lower()

    # Follow the input source to the source resistor
    parts = elements(text)
    assert source.lower() in parts and source.lower().startswith("v")
    assert re.search(r"\bac\s+1\b", " ".join(parts[source.lower()][1]), re.I)
    source_node = next(node for node in parts[source.lower()][0] if node != "0")
    assert noise.SOURCE in parts and noise.SOURCE.startswith("r")
    nodes, rest = parts[noise.SOURCE]
    assert source_node in nodes
    assert number(rest[0]) == ohms

    # Check that it writes noise.raw in ASCII from the noise plot
    lowered = [line.lower().replace(" ", "") for line in lines]
    write = lowered.index("writenoise.raw")
    assert "setplotnoise1" in lowered[:write]
    assert "setfiletype=ascii" in lowered[:write]
