import math
import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "standin"))
import make_standin  # noqa: E402
import time_standin  # noqa: E402
from time_standin import StandinError  # noqa: E402

DECK = ROOT / "benches" / "standin" / "standin.sp"
MODELS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "rppd", "cap_cmim": "mim"}
CLAIM = re.compile(r"^\* Counts: (\d+) MOS, (\d+) rppd, (\d+) MIM, (\d+) op-amps, (\d+) transmission gates$")


# DECK
def flat_counts(text):
    """MOS, rppd and MIM instances of a deck, each subcircuit counted once for every instance of it."""
    cells = {}
    top = {"mos": 0, "rppd": 0, "mim": 0}
    calls = {}
    current = None
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            assert current is None, "a subcircuit inside %s" % current
            current = words[1]
            cells[current] = {"mos": 0, "rppd": 0, "mim": 0}
        elif head == ".ends":
            assert current is not None, ".ends outside a subcircuit"
            current = None
        elif head.startswith("x"):
            known = [word for word in words if word in MODELS]
            counts = cells[current] if current else top
            if known:
                counts[MODELS[known[0]]] += 1
            else:
                assert current is None and words[-1] in cells, "unknown instance: %s" % line
                calls[words[-1]] = calls.get(words[-1], 0) + 1
    assert current is None, "subcircuit %s has no .ends" % current
    for name, copies in calls.items():
        for kind in top:
            top[kind] += copies * cells[name][kind]
    return top, sum(calls.values())


def claimed(text):
    claims = [CLAIM.match(line) for line in text.splitlines()[:4]]
    claims = [match for match in claims if match]
    assert len(claims) == 1, "the deck states its counts %d times" % len(claims)
    mos, rppd, mim, opamps, gates = map(int, claims[0].groups())
    return {"mos": mos, "rppd": rppd, "mim": mim}, opamps, gates


def test_committed_deck_is_current():
    assert DECK.read_text() == make_standin.text()


def test_deck_holds_the_counts_it_claims():
    text = DECK.read_text()
    counts, opamps, gates = claimed(text)
    assert flat_counts(text) == (counts, opamps)
    switches = [line for line in text.splitlines() if re.match(r"^XS\w+N ", line)]
    assert len(switches) == gates
    assert counts["mos"] == 18 * opamps + 2 * gates


def test_counts_of_a_garbled_deck_fail():
    text = DECK.read_text()
    with pytest.raises(AssertionError):
        flat_counts(text.replace(".ends\n", "", 1))
    with pytest.raises(AssertionError):
        flat_counts(text.replace(" oa\n", " ob\n", 1))
    with pytest.raises(AssertionError):
        claimed(text.replace("* Counts:", "* Count:", 1))


def test_only_the_top_code_taps_are_on():
    on = {}
    taps = 0
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and re.match(r"^XST\d+[AB]N$", words[0]):
            taps += 1
            if words[2] == "VDD":
                on[words[3]] = words[1]
    centre = make_standin.STRING_UNITS // 2
    assert taps == 2 * len(make_standin.TAPS)
    assert on == {"FA": "g%d" % (centre - 2), "FB": "g%d" % (centre + 2)}


def test_fast_deck_times_the_same_circuit():
    committed = DECK.read_text()
    fast = time_standin.deck_text("fast")
    circuit = committed[:committed.index("* ANALYSIS")]
    assert fast.startswith(circuit) and fast != committed
    assert ".option klu" in fast and ".option klu" not in committed


def test_stale_deck_is_refused(monkeypatch, tmp_path):
    stale = tmp_path / "standin.sp"
    stale.write_text(DECK.read_text().replace("VCM CM 0 {vdd/2}", "VCM CM 0 0.5"))
    monkeypatch.setattr(make_standin, "DECK", stale)
    with pytest.raises(StandinError, match="not what make_standin.py writes"):
        time_standin.deck_text("reference")
    monkeypatch.setattr(make_standin, "DECK", tmp_path / "missing.sp")
    with pytest.raises(StandinError, match="missing"):
        time_standin.deck_text("reference")


# FIGURES
def chopped(gain=236.0, offset=1e-6, taus=None, step=0.01):
    """Ideal waveforms of a chain of the given gain and input offset, with an exponential tail of taus[edge] us."""
    t = np.round(np.arange(0, 300 + step / 2, step), 6)
    bridge = np.where(t < 175, 2.7e-3, -2.7e-3)
    output = gain * (bridge + offset)
    for edge, tau in (taus or {}).items():
        after = (t > edge) & (t <= edge + 50)
        final = output[after][-1]
        output[after] = final - 2 * final * np.exp(-(t[after] - edge) / tau)
    return {"time": t * 1e-6, "v(outp)": 0.54 + output / 2, "v(outn)": 0.54 - output / 2,
            "v(bp)": 0.54 + bridge, "v(bn)": np.full_like(t, 0.54)}


def test_gain_and_offset_of_an_ideal_chain():
    result = time_standin.figures(chopped(gain=236.0, offset=1.5e-6))
    assert result["gain_db"] == pytest.approx(20 * math.log10(236.0), abs=1e-9)
    assert result["vos_uv"] == pytest.approx(1.5, abs=1e-6)
    assert result["tsettle_us"] == 0


def test_settling_is_the_longest_over_the_edges_in_both_orders():
    expected = {tau: tau * math.log(2 / 1e-3) for tau in (0.5, 1.0)}
    for slow_edge in (100, 250):
        taus = {edge: (1.0 if edge == slow_edge else 0.5) for edge in (50, 100, 200, 250)}
        result = time_standin.figures(chopped(taus=taus))
        assert result["tsettle_us"] == pytest.approx(expected[1.0], abs=1e-3)
        assert result["edges_us"][slow_edge] == pytest.approx(expected[1.0], abs=1e-3)
        assert min(result["edges_us"].values()) == pytest.approx(expected[0.5], abs=1e-3)


def test_settling_counts_only_edges_inside_the_windows():
    result = time_standin.figures(chopped(taus={150: 3.0, 100: 0.5}))
    assert sorted(result["edges_us"]) == [50, 100, 200, 250]
    assert result["tsettle_us"] == pytest.approx(0.5 * math.log(2 / 1e-3), abs=1e-3)


@pytest.mark.parametrize("change", ["short", "nan", "missing", "flat", "negative"])
def test_bad_waveforms_fail(change):
    vectors = chopped()
    if change == "short":
        keep = vectors["time"] <= 299.9e-6
        vectors = {name: values[keep] for name, values in vectors.items()}
    elif change == "nan":
        vectors["v(outp)"][1000] = np.nan
    elif change == "missing":
        del vectors["v(bn)"]
    elif change == "flat":
        vectors["v(bp)"] = np.full_like(vectors["time"], 0.5427)
    else:
        vectors["v(outp)"], vectors["v(outn)"] = vectors["v(outn)"], vectors["v(outp)"]
    with pytest.raises(StandinError):
        time_standin.figures(vectors)


@pytest.mark.parametrize("name", sorted(time_standin.AGREEMENT))
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_inside_and_just_past_each_bar(name, sign):
    reference = {"vos_uv": -1.3, "gain_db": 47.19, "tsettle_us": 14.08}
    bar = time_standin.AGREEMENT[name]
    for factor, within in ((0.99, True), (1.01, False)):
        fast = dict(reference, **{name: reference[name] + sign * factor * bar})
        verdicts = time_standin.agreement(reference, fast)
        assert verdicts[name][1] is within
        assert all(verdict[1] for other, verdict in verdicts.items() if other != name)


# RAW FILE
def raw_bytes(vectors, flags="real"):
    names = list(vectors)
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: %s" % flags,
              "No. Variables: %d" % len(names), "No. Points: %d" % len(vectors["time"]), "Variables:"]
    header += ["\t%d\t%s\tvoltage" % (index, name) for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw_file_round_trip(tmp_path):
    vectors = chopped(step=1.0)
    path = tmp_path / "standin.raw"
    path.write_bytes(raw_bytes(vectors))
    read = time_standin.read_raw(path)
    assert list(read) == list(vectors)
    for name in vectors:
        assert np.array_equal(read[name], vectors[name])


@pytest.mark.parametrize("change", ["missing", "truncated", "no_binary", "complex", "count"])
def test_garbled_raw_file_fails(tmp_path, change):
    data = raw_bytes(chopped(step=1.0), flags="complex" if change == "complex" else "real")
    if change == "truncated":
        data = data[:-8]
    elif change == "no_binary":
        data = data.replace(b"Binary:", b"Values:")
    elif change == "count":
        data = data.replace(b"No. Variables: 5", b"No. Variables: 6")
    path = tmp_path / "standin.raw"
    if change != "missing":
        path.write_bytes(data)
    with pytest.raises(StandinError):
        time_standin.read_raw(path)
