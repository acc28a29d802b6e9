import os
import subprocess
import sys
import tomllib

import pytest

import ladder_dnl
from conftest import ROOT

CODES = 256
SCRIPT = ROOT / "benches" / "ladder_dnl.py"


def row_limits():
    with open(ROOT / "signoff" / "ia.limits.toml", "rb") as limits:
        row, = [row for row in tomllib.load(limits)["spec"] if row["name"] == "ladder_dnl"]
    return row["min"], row["max"]


def with_steps(dnl):
    """Voltages in LSB whose steps have the given DNL, the other steps sharing the rest so that the LSB stays 1."""
    rest = -sum(dnl.values()) / (CODES - 1 - len(dnl))
    volts = [0.0]
    for step in range(CODES - 1):
        volts.append(volts[-1] + 1 + dnl.get(step, rest))
    return volts


def with_errors(inl):
    """Voltages in LSB of an ideal ladder with the given codes moved off the line."""
    return [code + inl.get(code, 0.0) for code in range(CODES)]


def code_file(voltages, lsb_volts=1.2 / 256):
    lines = [" v-sweep             v(out)"]
    lines += [" %.12e  %.12e " % (code, volts * lsb_volts) for code, volts in enumerate(voltages)]
    return "\n".join(lines) + "\n"


def run_main(tmp_path, capsys, text):
    path = tmp_path / ladder_dnl.CODES_FILE
    path.write_text(text)
    status = ladder_dnl.main([str(path)])
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    values = {}
    for line in out.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        values[name] = float(value)
    return values


def refused(tmp_path, capsys, text, message):
    status, out, err = run_main(tmp_path, capsys, text)
    assert status != 0
    assert out == ""
    assert message in err, err


# THE ARITHMETIC
def test_ideal_ladder_reads_zero(tmp_path, capsys):
    status, out, err = run_main(tmp_path, capsys, code_file(with_errors({})))
    assert status == 0, err
    assert printed(out) == {"dnl_lsb": 0.0, "inl_lsb": 0.0}


def test_end_point_lsb_and_offset():
    volts = [0.25 + 0.5 * code for code in range(CODES)]
    volts[10] += 0.1
    result = ladder_dnl.figures(volts)
    assert result["dnl_lsb"] == pytest.approx(0.2)
    assert result["inl_lsb"] == pytest.approx(0.2)


@pytest.mark.parametrize("dnl, past", [(0.5001, True), (0.4999, False), (-0.5001, True), (-0.4999, False)])
def test_step_near_half_an_lsb(tmp_path, capsys, dnl, past):
    low, high = row_limits()
    status, out, err = run_main(tmp_path, capsys, code_file(with_steps({77: dnl})))
    assert status == 0, err
    figure = printed(out)["dnl_lsb"]
    assert figure == pytest.approx(dnl, abs=1e-6)
    assert (not low <= figure <= high) == past


@pytest.mark.parametrize("steps, worst", [
    ({50: 0.3, 200: -0.4}, -0.4),
    ({50: -0.4, 200: 0.3}, -0.4),
    ({50: 0.4, 200: -0.3}, 0.4),
    ({50: -0.3, 200: 0.4}, 0.4),
])
def test_larger_dnl_is_reported_in_either_order(steps, worst):
    assert ladder_dnl.figures(with_steps(steps))["dnl_lsb"] == pytest.approx(worst)


@pytest.mark.parametrize("errors, worst", [
    ({40: 0.3, 180: -0.45}, -0.45),
    ({40: -0.45, 180: 0.3}, -0.45),
    ({40: 0.45, 180: -0.3}, 0.45),
    ({40: -0.3, 180: 0.45}, 0.45),
])
def test_larger_inl_is_reported_in_either_order(errors, worst):
    assert ladder_dnl.figures(with_errors(errors))["inl_lsb"] == pytest.approx(worst)


def test_equal_magnitudes_take_the_first():
    # One code 0.625 LSB high gives steps of +0.625 and -0.625 LSB, exactly.
    result = ladder_dnl.figures(with_errors({100: 0.625}))
    assert result == {"dnl_lsb": 0.625, "inl_lsb": 0.625}
    result = ladder_dnl.figures(with_errors({100: -0.625}))
    assert result == {"dnl_lsb": -0.625, "inl_lsb": -0.625}


def test_falling_step_with_a_rising_ladder_is_measured():
    volts = with_errors({})
    volts[128] = volts[127] - 0.25
    result = ladder_dnl.figures(volts)
    assert result["dnl_lsb"] < -1


def test_other_bit_counts():
    assert ladder_dnl.read_codes(" v-sweep v(out)\n0 0\n1 0.5\n2 1.1\n3 1.5\n", bits=2) == [0, 0.5, 1.1, 1.5]
    assert ladder_dnl.figures([0, 0.5, 1.1, 1.5])["dnl_lsb"] == pytest.approx(0.2)


# INPUTS THAT MUST FAIL
def test_flat_ladder_fails(tmp_path, capsys):
    refused(tmp_path, capsys, code_file([0.3] * CODES), "does not rise from code 0 to code 255")


def test_falling_ladder_fails(tmp_path, capsys):
    refused(tmp_path, capsys, code_file(list(reversed(with_errors({})))), "does not rise")


def test_non_monotonic_ladder_that_ends_low_fails(tmp_path, capsys):
    volts = [(code + 128) % CODES for code in range(CODES)]
    refused(tmp_path, capsys, code_file(volts), "does not rise")


def test_missing_code_fails(tmp_path, capsys):
    lines = code_file(with_errors({})).splitlines()
    del lines[1 + 17]
    refused(tmp_path, capsys, "\n".join(lines), "lacks 1 of the 256 codes, the first of them code 17")


def test_missing_last_code_fails(tmp_path, capsys):
    lines = code_file(with_errors({})).splitlines()
    refused(tmp_path, capsys, "\n".join(lines[:-1]), "lacks 1 of the 256 codes, the first of them code 255")


def test_duplicated_code_fails(tmp_path, capsys):
    lines = code_file(with_errors({})).splitlines()
    lines.insert(1 + 18, lines[1 + 17])
    refused(tmp_path, capsys, "\n".join(lines), "holds code 17 a second time")


def test_codes_out_of_order_fail(tmp_path, capsys):
    lines = code_file(with_errors({})).splitlines()
    lines[1 + 17], lines[1 + 18] = lines[1 + 18], lines[1 + 17]
    refused(tmp_path, capsys, "\n".join(lines), "holds code 17 after code 18")


@pytest.mark.parametrize("line, message", [
    (" 1.700000000000e+01  7.96875O000000e-02 ", "not a number"),
    (" 1.700000000000e+01 ", "holds 1 words, not a code and a voltage"),
    (" 1.700000000000e+01  7.96e-02  1.2 ", "holds 3 words"),
    (" 1.750000000000e+01  7.96e-02 ", "not a whole number"),
    (" 2.560000000000e+02  7.96e-02 ", "outside 0 to 255"),
    (" 1_7  7.96e-02 ", "not a number"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    lines = code_file(with_errors({})).splitlines()
    lines[1 + 17] = line
    refused(tmp_path, capsys, "\n".join(lines), message)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf", "1e400"])
def test_non_finite_voltage_fails(tmp_path, capsys, word):
    lines = code_file(with_errors({})).splitlines()
    lines[1 + 17] = " 1.700000000000e+01  %s " % word
    refused(tmp_path, capsys, "\n".join(lines), "not a finite number")


def test_other_columns_fail(tmp_path, capsys):
    text = code_file(with_errors({})).replace("v(out)", "v(b7)", 1)
    refused(tmp_path, capsys, text, "names the columns v-sweep v(b7), not v-sweep v(out)")


def test_empty_file_fails(tmp_path, capsys):
    refused(tmp_path, capsys, "", "is empty")


def test_non_finite_value_fails_in_the_arithmetic():
    volts = with_errors({})
    volts[5] = float("nan")
    with pytest.raises(ladder_dnl.LadderError, match="code 5 has the voltage nan"):
        ladder_dnl.figures(volts)


# AS THE POST SCRIPT
def post(folder, env_folder=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_folder:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", "python3 benches/ladder_dnl.py"], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_post_reads_the_run_folder(tmp_path):
    (tmp_path / ladder_dnl.CODES_FILE).write_text(code_file(with_steps({77: 0.5001})))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0] == "dnl_lsb = 0.500100"


def test_post_without_a_code_file_fails(tmp_path):
    run = post(tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "the code file %s is missing" % (tmp_path / ladder_dnl.CODES_FILE) in run.stderr


def test_post_without_a_run_folder_fails(tmp_path):
    run = post(tmp_path, env_folder=False)
    assert run.returncode != 0 and run.stdout == ""
    assert "SIGNOFF_DIR is not set" in run.stderr
