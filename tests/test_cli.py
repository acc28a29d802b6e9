import datetime
import errno
import math
import os
import struct
import subprocess
import time
from pathlib import Path

import pytest

from kelpair import cli, prim
from kelpair.prim import common

from conftest import kelpair_command

PAIR = ["prim", "diffpair", "--dev", "sg13_lv_nmos", "--w", "8u", "--l", "2u", "--nf", "4"]
MOS = ["prim", "mos", "--dev", "sg13_lv_nmos", "--w", "2u", "--l", "0.13u", "--nf", "2"]
MIRROR = ["prim", "mirror", "--dev", "sg13_lv_nmos"]
MOS_CELL = "mos_nlv_w2u_l0p13u_nf2"


def tree(root):
    return sorted(str(path.relative_to(root)) for path in Path(root).rglob("*"))


def run_in(folder, args):
    return subprocess.run(kelpair_command() + args, cwd=folder, capture_output=True, text=True)


def with_option(args, option, value):
    """args with the value of option replaced, or the pair appended."""
    args = list(args)
    if option in args:
        args[args.index(option) + 1] = value
    else:
        args += [option, value]
    return args


# MALFORMED COMMAND LINES

MALFORMED = [
    ("width past the float range", with_option(PAIR, "--w", "1e400u"), 2,
     "kelpair: refused: w=1e400u is not a finite size"),
    ("nan width", with_option(PAIR, "--w", "nan"), 2,
     "kelpair: refused: w='nan' is not a size (give metres or a suffix, as in 8u)"),
    ("infinite width", with_option(PAIR, "--w", "inf"), 2,
     "kelpair: refused: w='inf' is not a size (give metres or a suffix, as in 8u)"),
    ("negative zero width", with_option(PAIR, "--w", "-0"), 2, "kelpair: refused: w=-0 must be positive"),
    ("doubled suffix", with_option(PAIR, "--w", "8uu"), 2,
     "kelpair: refused: w='8uu' is not a size (give metres or a suffix, as in 8u)"),
    ("length past the float range", with_option(MOS, "--l", "1e400u"), 2,
     "kelpair: refused: l=1e400u is not a finite size"),
    ("fractional fingers", with_option(MOS, "--nf", "2.0"), 2, "kelpair: refused: nf='2.0' is not a whole number"),
    ("negative width taken for an option", with_option(PAIR, "--w", "-8u"), 2,
     "kelpair prim diffpair: error: argument --w: expected one argument "
     "(a value that starts with - is written as --w=VALUE)"),
    ("negative width with an equals sign", PAIR[:4] + ["--w=-8u"] + PAIR[6:], 2,
     "kelpair: refused: w=-8u must be positive"),
    ("width followed by an option", PAIR[:5] + PAIR[6:], 2,
     "kelpair prim diffpair: error: argument --w: expected one argument "
     "(a value that starts with - is written as --w=VALUE)"),
    ("width without a value", MOS + ["--w"], 2,
     "kelpair prim mos: error: argument --w: expected one argument "
     "(a value that starts with - is written as --w=VALUE)"),
    ("output folder without a value", MOS + ["-o"], 2, "kelpair prim mos: error: argument -o: expected one argument"),
    ("missing required option", PAIR[:2] + PAIR[4:], 2,
     "kelpair prim diffpair: error: the following arguments are required: --dev"),
    ("mirror without a device", MIRROR[:2] + ["--ratio", "1:4"], 2,
     "kelpair prim mirror: error: the following arguments are required: --dev"),
    ("mirror ratio without a value", MIRROR + ["--ratio"], 2,
     "kelpair prim mirror: error: argument --ratio: expected one argument "
     "(a value that starts with - is written as --ratio=VALUE)"),
    ("mirror ratio of a fraction", with_option(MIRROR, "--ratio", "1:2.5"), 2,
     "kelpair: refused: ratio=1:2.5 is not 1:N with N a whole number; use 1:2 or 1:3"),
    ("unknown option", PAIR + ["--bogus", "1"], 2, "kelpair: error: unrecognized arguments: --bogus 1"),
    ("stray value", MOS + ["extra"], 2, "kelpair: error: unrecognized arguments: extra"),
    ("missing primitive", ["prim"], 2,
     "kelpair prim: error: the following arguments are required: {diffpair,mirror,mos,res,mim,ladder,string,ratio}"),
    ("missing group", [], 2, "kelpair: error: the following arguments are required: {prim,check}"),
    ("unknown primitive", ["prim", "ring"], 2,
     "kelpair prim: error: argument {diffpair,mirror,mos,res,mim,ladder,string,ratio}: invalid choice: 'ring' "
     "(choose from 'diffpair', 'mirror', 'mos', 'res', 'mim', 'ladder', 'string', 'ratio')"),
    ("unknown group", ["block"], 2,
     "kelpair: error: argument {prim,check}: invalid choice: 'block' (choose from 'prim', 'check')"),
    ("finger over the maximum", with_option(MOS, "--w", "20.01u"), 2,
     "kelpair: refused: finger width w/nf=10.005u is over the kit's maximum of 10u; use nf=3"),
    ("empty output folder", with_option(MOS, "-o", ""), 1, "kelpair: no output folder given"),
    ("line break in a value", with_option(MOS, "--w", "0u\n"), 2, "kelpair: refused: w=0u\\n must be positive"),
]


@pytest.mark.parametrize("label,args,status,message", MALFORMED, ids=[case[0] for case in MALFORMED])
def test_malformed_command_line_is_one_line(tmp_path, label, args, status, message):
    (tmp_path / "keep").write_text("x")
    run = run_in(tmp_path, args)
    assert run.returncode == status
    assert run.stderr == message + "\n"
    assert run.stdout == ""
    assert tree(tmp_path) == ["keep"]


def test_help_still_prints_usage(tmp_path):
    run = run_in(tmp_path, ["prim", "mos", "--help"])
    assert run.returncode == 0
    assert run.stdout.startswith("usage: kelpair prim mos")
    assert tree(tmp_path) == []


# OUTPUT FOLDERS THAT CANNOT BE WRITTEN

def test_output_folder_that_is_a_file(tmp_path):
    (tmp_path / "taken").write_text("x")
    run = run_in(tmp_path, with_option(MOS, "-o", "taken"))
    assert (run.returncode, run.stderr) == (1, "kelpair: cannot write into taken: it is not a folder\n")
    assert tree(tmp_path) == ["taken"]
    assert (tmp_path / "taken").read_text() == "x"


def test_output_folder_under_a_file(tmp_path):
    (tmp_path / "taken").write_text("x")
    run = run_in(tmp_path, with_option(MOS, "-o", "taken/deeper/out"))
    assert (run.returncode, run.stderr) == (1, "kelpair: cannot create output folder taken/deeper/out: "
                                               "taken is not a folder\n")
    assert tree(tmp_path) == ["taken"]


def test_folders_made_before_a_failed_mkdir_are_removed(tmp_path):
    long_name = "x" * 300
    run = run_in(tmp_path, with_option(MOS, "-o", "made/here/" + long_name))
    assert run.returncode == 1
    assert run.stderr == "kelpair: cannot create output folder made/here/%s: File name too long\n" % long_name
    assert tree(tmp_path) == []


def test_cell_file_that_is_a_folder(tmp_path):
    (tmp_path / "out" / (MOS_CELL + ".spice")).mkdir(parents=True)
    run = run_in(tmp_path, with_option(MOS, "-o", "out"))
    assert run.returncode == 1
    assert run.stderr == "kelpair: cannot write out/%s.spice: it is a folder\n" % MOS_CELL
    assert tree(tmp_path) == ["out", "out/%s.spice" % MOS_CELL]


def test_read_only_cell_file_is_checked(tmp_path, g, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    (out / (MOS_CELL + ".spice")).write_text("old")
    monkeypatch.setattr(common.os, "access", lambda path, mode: not str(path).endswith(".spice"))
    with pytest.raises(prim.WriteError, match=r"^cannot write .*\.spice: permission denied$"):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    assert tree(tmp_path) == ["out", "out/%s.spice" % MOS_CELL]
    assert (out / (MOS_CELL + ".spice")).read_text() == "old"


# FAILURES WHILE WRITING

def failing_write_text(suffix, error):
    real = Path.write_text

    def write_text(self, *args, **kwargs):
        if self.name.endswith(suffix):
            raise error
        return real(self, *args, **kwargs)
    return write_text


@pytest.mark.parametrize("suffix", [".spice", ".json"])
def test_failed_write_leaves_no_file_nor_made_folder(tmp_path, g, monkeypatch, suffix):
    monkeypatch.setattr(Path, "write_text", failing_write_text(suffix, OSError(errno.ENOSPC, "No space left on device")))
    out = tmp_path / "made" / "out"
    with pytest.raises(prim.WriteError, match=r"^cannot write .*%s: No space left on device$" % suffix):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    assert tree(tmp_path) == []


def test_failed_write_keeps_an_existing_folder(tmp_path, g, monkeypatch):
    monkeypatch.setattr(Path, "write_text", failing_write_text(".spice", OSError(errno.EIO, "Input/output error")))
    (tmp_path / "keep").write_text("x")
    with pytest.raises(prim.WriteError):
        prim.diff_pair(g, out=tmp_path)
    assert tree(tmp_path) == ["keep"]


def test_failed_gds_write_is_a_write_error(tmp_path, g, monkeypatch):
    def refuse(*args, **kwargs):
        raise RuntimeError("Unable to open file (errno=28) in Layout.write")
    monkeypatch.setattr(common.export, "write_gds", refuse)
    with pytest.raises(prim.WriteError, match=r"\.gds: Unable to open file"):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=tmp_path / "out")
    assert tree(tmp_path) == []


def test_interrupted_write_leaves_nothing(tmp_path, g, monkeypatch):
    monkeypatch.setattr(Path, "write_text", failing_write_text(".json", KeyboardInterrupt()))
    with pytest.raises(KeyboardInterrupt):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=tmp_path / "out")
    assert tree(tmp_path) == []


def failing_rename(out, ext, stuck=None):
    """os.replace that fails when it would place the new CELL.ext into out, or move the older CELL.stuck back."""
    real = os.replace

    def replace(source, target):
        if str(target) == str(out / (MOS_CELL + ext)) and ".old" not in str(source):
            raise OSError(errno.EXDEV, "Invalid cross-device link")
        if stuck and str(source).endswith(MOS_CELL + stuck + ".old"):
            raise OSError(errno.EIO, "Input/output error")
        return real(source, target)
    return replace


def test_failed_rename_restores_the_older_files(tmp_path, g, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    for ext in (".gds", ".spice", ".json"):
        (out / (MOS_CELL + ext)).write_text("old" + ext)
    monkeypatch.setattr(common.os, "replace", failing_rename(out, ".json"))
    with pytest.raises(prim.WriteError, match=r"^cannot write .*\.json: Invalid cross-device link$"):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    assert tree(tmp_path) == ["out"] + ["out/%s%s" % (MOS_CELL, ext) for ext in (".gds", ".json", ".spice")]
    for ext in (".gds", ".spice", ".json"):
        assert (out / (MOS_CELL + ext)).read_text() == "old" + ext


@pytest.mark.parametrize("ext", [".spice", ".json"])
@pytest.mark.parametrize("made", [False, True], ids=["empty folder", "folder made by the write"])
def test_failed_rename_into_an_empty_folder_leaves_nothing(tmp_path, g, monkeypatch, ext, made):
    out = tmp_path / "out"
    if not made:
        out.mkdir()
    monkeypatch.setattr(common.os, "replace", failing_rename(out, ext))
    with pytest.raises(prim.WriteError, match=r"^cannot write .*%s: Invalid cross-device link$" % ext):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    assert tree(tmp_path) == ([] if made else ["out"])


def test_failed_rename_keeps_only_the_older_files(tmp_path, g, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    (out / (MOS_CELL + ".spice")).write_text("old.spice")
    monkeypatch.setattr(common.os, "replace", failing_rename(out, ".json"))
    with pytest.raises(prim.WriteError):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    assert tree(tmp_path) == ["out", "out/%s.spice" % MOS_CELL]
    assert (out / (MOS_CELL + ".spice")).read_text() == "old.spice"


def test_older_copy_that_cannot_be_moved_back_is_kept(tmp_path, g, monkeypatch):
    # the new record cannot be placed, and the older CELL.spice cannot be moved back either
    out = tmp_path / "out"
    out.mkdir()
    for ext in (".gds", ".spice", ".json"):
        (out / (MOS_CELL + ext)).write_text("old" + ext)
    monkeypatch.setattr(common.os, "replace", failing_rename(out, ".json", stuck=".spice"))
    with pytest.raises(prim.WriteError, match=r"^cannot write .*\.json: Invalid cross-device link; the older "
                                              r"%s\.spice is kept in .*out/\.%s\.\w+$" % (MOS_CELL, MOS_CELL)):
        prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    kept = [path for path in out.glob("." + MOS_CELL + ".*")]
    assert len(kept) == 1 and (kept[0] / (MOS_CELL + ".spice.old")).read_text() == "old.spice"
    for ext in (".gds", ".json"):
        assert (out / (MOS_CELL + ext)).read_text() == "old" + ext
    assert not (out / (MOS_CELL + ".spice")).exists()


def test_rewrite_replaces_all_three(tmp_path, g):
    out = tmp_path / "out"
    first = prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    before = [path.read_bytes() for path in first["files"]]
    for path in first["files"]:
        path.write_text("stale")
    second = prim.transistor(g, w="2u", l="0.13u", nf=2, out=out)
    assert second["files"] == first["files"]
    assert [path.read_bytes() for path in second["files"]] == before
    assert tree(tmp_path) == ["out"] + ["out/%s%s" % (MOS_CELL, ext) for ext in (".gds", ".json", ".spice")]


# REPRODUCIBLE CELLS

BGNLIB, BGNSTR = 0x01, 0x05


def gds_records(data):
    """(record type, payload) of every record of a GDS stream, up to ENDLIB."""
    records, at = [], 0
    while True:
        if at + 4 > len(data):
            raise ValueError("GDS stream ends inside a record header at byte %d" % at)
        length, kind, _ = struct.unpack(">HBB", data[at:at + 4])
        if length < 4 or at + length > len(data):
            raise ValueError("GDS record of length %d at byte %d runs past the stream" % (length, at))
        records.append((kind, data[at + 4:at + length]))
        at += length
        if kind == 0x04:
            return records


def date_fields(path):
    """The twelve date words of the BGNLIB record and of each BGNSTR record."""
    found = [(kind, struct.unpack(">12h", payload)) for kind, payload in gds_records(Path(path).read_bytes())
             if kind in (BGNLIB, BGNSTR)]
    assert [kind for kind, _ in found].count(BGNLIB) == 1
    assert BGNSTR in [kind for kind, _ in found]
    return found


def test_gds_dates_hold_no_clock_time(tmp_path, g):
    result = prim.diff_pair(g, out=tmp_path)
    found = date_fields(result["files"][0])
    assert [kind for kind, _ in found] == [BGNLIB, BGNSTR]
    for _, words in found:
        assert words == (0,) * 12


def test_gds_reader_refuses_a_cut_stream(tmp_path, g):
    result = prim.transistor(g, w="2u", l="0.13u", nf=2, out=tmp_path)
    data = result["files"][0].read_bytes()
    with pytest.raises(ValueError, match="runs past the stream"):
        gds_records(data[:20])
    with pytest.raises(ValueError, match="inside a record header"):
        gds_records(data[:-4])


class ShiftedDatetime(datetime.datetime):
    SHIFT = datetime.timedelta(days=400, seconds=3661)

    @classmethod
    def now(cls, tz=None):
        return super().now(tz) + cls.SHIFT

    @classmethod
    def utcnow(cls):
        return super().utcnow() + cls.SHIFT

    @classmethod
    def today(cls):
        return super().today() + cls.SHIFT


def test_same_request_gives_the_same_bytes_across_a_changed_clock(tmp_path, g, monkeypatch):
    first = prim.diff_pair(g, out=tmp_path / "first")

    # KLayout reads the clock in C++, so the second draw also waits for the next whole second.
    now = time.time()
    time.sleep(math.ceil(now) - now + 0.05)
    shift = ShiftedDatetime.SHIFT.total_seconds()
    real_time, real_time_ns = time.time, time.time_ns
    monkeypatch.setattr(time, "time", lambda: real_time() + shift)
    monkeypatch.setattr(time, "time_ns", lambda: real_time_ns() + int(shift * 1e9))
    monkeypatch.setattr(datetime, "datetime", ShiftedDatetime)
    second = prim.diff_pair(g, out=tmp_path / "second")

    assert [path.name for path in second["files"]] == [path.name for path in first["files"]]
    for one, other in zip(first["files"], second["files"]):
        assert one.read_bytes() == other.read_bytes(), one.name


# UNEXPECTED FAULTS

def test_unexpected_fault_is_one_line(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise ZeroDivisionError("division by zero\nsecond line")
    monkeypatch.setattr(cli.prim, "transistor", broken)
    assert cli.main(MOS) == 1
    captured = capsys.readouterr()
    assert captured.err == "kelpair: failed: ZeroDivisionError: division by zero\\nsecond line\n"
    assert captured.out == ""
