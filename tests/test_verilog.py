# ---------------------------------------------------------------------------
# test_verilog.py  Verilog model of the tile and its pattern check
# ---------------------------------------------------------------------------

import re
import shlex
import shutil

import pytest

from alybitsizer import cli, pattern, verilog

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "verilog" / "pattern_tt.txt"
COMMITTED = ROOT / "views" / "verilog" / "sram10t_8x8.v"
TIMING = verilog.Timing(read_rise=20, read_fall=15, setup=0.2, hold=0.1, width=0.3)


@pytest.fixture
def model_path(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp")
    path = tmp_path / "sram10t_8x8.v"
    path.write_text(verilog.model(TIMING, "alybitsizer verilog"))
    return path


# ---------------------------------------------------------------------------
# Behaviour, one iverilog run each
# ---------------------------------------------------------------------------
# The probe drives the tile through vectors, so that its tasks can take a
# row number. Reads last 30 ns, past the 20 ns read delay of the model.

PROBE = """\
`timescale 1ns/1ps
module probe;
    reg  [7:0] DIN = 0, W = 0, WB = 8'hff, R = 0, RB = 8'hff;
    wire [7:0] DOUT;
    sram10t_8x8 dut (
{connections});

    task write(input integer row, input [7:0] bits);
        begin
            DIN = bits;
            #0.5 W[row] = 1'b1; WB[row] = 1'b0;
            #1.0 W[row] = 1'b0; WB[row] = 1'b1;
        end
    endtask

    task read(input integer row);
        begin
            R[row] = 1'b1; RB[row] = 1'b0;
            #30 $display("%b", DOUT);
            R[row] = 1'b0; RB[row] = 1'b1;
            #30;
        end
    endtask

    initial begin
{body}
        $finish;
    end
endmodule
"""


def _probe(model_path, tmp_path, body):
    connections = ",\n".join(
        [f"        .DIN{c}(DIN[{c}]), .DOUT{c}(DOUT[{c}])" for c in range(8)]
        + [f"        .W{r}(W[{r}]), .WB{r}(WB[{r}]), .R{r}(R[{r}]), .RB{r}(RB[{r}])" for r in range(8)])
    text = PROBE.format(connections=connections, body=body)
    output = verilog.simulate(model_path, text, tmp_path / "work")
    return [line for line in output.splitlines() if re.fullmatch(r"[01xz]{8}", line)]


def test_write_then_read(model_path, tmp_path):
    shown = _probe(model_path, tmp_path, """
        #1 write(3, 8'ha5); #0.5 read(3);
        read(2);""")
    assert shown == ["10100101", "00000000"]


def test_dout_floats_with_no_read(model_path, tmp_path):
    shown = _probe(model_path, tmp_path, """
        #30 $display("%b", DOUT);
        write(1, 8'hff); #0.5 read(1);
        $display("%b", DOUT);""")
    assert shown == ["zzzzzzzz", "11111111", "zzzzzzzz"]


@pytest.mark.parametrize("level", ["1'b1", "1'b0"])
def test_w_and_wb_alike_leave_the_row_unknown(model_path, tmp_path, level):
    shown = _probe(model_path, tmp_path, f"""
        #1 write(0, 8'h0f); write(4, 8'h3c);
        W[4] = {level}; WB[4] = {level}; #1 W[4] = 1'b0; WB[4] = 1'b1;
        #1 read(4); read(0);""")
    assert shown == ["xxxxxxxx", "00001111"]


@pytest.mark.parametrize("level", ["1'b1", "1'b0"])
def test_r_and_rb_alike_give_unknown_dout(model_path, tmp_path, level):
    shown = _probe(model_path, tmp_path, f"""
        #1 write(5, 8'h81);
        #1 R[5] = {level}; RB[5] = {level};
        #30 $display("%b", DOUT);
        R[5] = 1'b0; RB[5] = 1'b1;
        #30 read(5);""")
    assert shown == ["xxxxxxxx", "10000001"]


def test_two_rows_read_at_once_give_unknown_dout(model_path, tmp_path):
    shown = _probe(model_path, tmp_path, """
        #1 write(6, 8'h55); write(7, 8'h55);
        #1 R[7] = 1'b1; RB[7] = 1'b0;
        read(6);
        R[7] = 1'b0; RB[7] = 1'b1;
        #30 read(6); read(7);""")
    assert shown == ["xxxxxxxx", "01010101", "01010101"]


def test_write_and_read_of_one_row_give_unknown_dout_and_bits(model_path, tmp_path):
    shown = _probe(model_path, tmp_path, """
        #1 write(2, 8'hc3); write(1, 8'h18);
        #1 DIN = 8'hc3; R[2] = 1'b1; RB[2] = 1'b0; W[2] = 1'b1; WB[2] = 1'b0;
        #30 $display("%b", DOUT);
        W[2] = 1'b0; WB[2] = 1'b1; R[2] = 1'b0; RB[2] = 1'b1;
        #30 read(2); read(1);""")
    assert shown == ["xxxxxxxx", "xxxxxxxx", "00011000"]


@pytest.mark.parametrize("gap, expected", [("0.499", "xxxxxxxx"), ("0.500", "11100111")])
def test_read_too_soon_after_write_gives_unknown_dout(model_path, tmp_path, gap, expected):
    shown = _probe(model_path, tmp_path, f"""
        #1.3 write(3, 8'he7);
        #{gap} read(3);
        read(3);""")
    assert shown == [expected, "11100111"]


def test_read_delays_of_the_specify_block(model_path, tmp_path):
    shown = _probe(model_path, tmp_path, """
        #30 write(0, 8'h0f);
        #0.5 R[0] = 1'b1; RB[0] = 1'b0;
        #14.9 $display("%b", DOUT);
        #0.2  $display("%b", DOUT);
        #5    $display("%b", DOUT);""")
    assert shown == ["zzzzzzzz", "0000zzzz", "00001111"]


# ---------------------------------------------------------------------------
# Model text
# ---------------------------------------------------------------------------

def test_specify_block_holds_every_path_and_check():
    text = verilog.model(TIMING, "alybitsizer verilog")
    assert len(re.findall(r"^\s+\(R\d => DOUT\d\) = \(READ_RISE, READ_FALL\);$", text, re.M)) == 64
    assert len(re.findall(r"^\s+\$setup\(DIN\d, negedge W\d, SETUP\);$", text, re.M)) == 64
    assert len(re.findall(r"^\s+\$hold\(negedge W\d, DIN\d, HOLD\);$", text, re.M)) == 64
    assert len(re.findall(r"^\s+\$width\(posedge W\d, WIDTH\);$", text, re.M)) == 8
    assert "$setuphold" not in text
    assert "specparam HOLD      = 0.1;" in text


def test_negative_hold_takes_setuphold(model_path, tmp_path):
    timing = verilog.Timing(read_rise=20, read_fall=15, setup=0.2, hold=-0.05, width=0.3)
    model_path.write_text(verilog.model(timing, "alybitsizer verilog"))
    text = model_path.read_text()
    assert len(re.findall(r"^\s+\$setuphold\(negedge W\d, DIN\d, SETUP, HOLD\);$", text, re.M)) == 64
    assert "$hold(" not in text and "$setup(" not in text
    assert "specparam HOLD      = -0.05;" in text
    assert _probe(model_path, tmp_path, "#1 write(0, 8'h01); #0.5 read(0);") == ["00000001"]


def test_ports_follow_the_netlist_order():
    text = verilog.model(TIMING, "alybitsizer verilog")
    declared = re.findall(r"^    (?:input |output) wire (\w+),?$", text, re.M)
    assert declared[:4] == ["DIN0", "DOUT0", "DIN1", "DOUT1"]
    assert declared[16:20] == ["W0", "WB0", "R0", "RB0"]
    assert len(declared) == 48 and "VDD" not in declared
    assert "`timescale 1ns/1ps" in text and "module sram10t_8x8 (" in text


@pytest.mark.parametrize("field, value", [("width", 0), ("read_rise", -1), ("hold", -0.3)])
def test_model_refuses_impossible_timing(field, value):
    values = vars(TIMING) | {field: value}
    with pytest.raises(verilog.VerilogError, match=field.split("_")[0]):
        verilog.model(verilog.Timing(**values), "alybitsizer verilog")


def test_committed_model_is_the_generated_one():
    text = COMMITTED.read_text()
    command = re.search(r"^// Generated by alybitsizer\.verilog with: (.*)$", text, re.M).group(1)
    words = shlex.split(command)
    assert words[:2] == ["alybitsizer", "verilog"]
    values = dict(zip(words[2::2], words[3::2]))
    if "--data" in values:
        timing = verilog.timing_from_data(ROOT / values["--data"])
    else:
        timing = verilog.Timing(*(float(values[f"--{name}"])
                                  for name in ("read-rise", "read-fall", "setup", "hold",
                                               "width")))
    assert text == verilog.model(timing, command)


def test_model_timing_is_the_tt_liberty_s():
    """The read delays at 50 fF and the larger edge's limits of the tt
    corner, as its Liberty publishes them."""
    from alybitsizer import liberty

    timing = verilog.timing_from_data(ROOT / "design" / "sram10t_8x8.timing.yaml")
    figures = liberty.read(ROOT / "views" / "liberty" / "sram10t_8x8_tt.lib")
    assert timing.read_rise == pytest.approx(
        liberty.interpolate(figures["loads_pf"], figures["read"]["rise"]["delay_ns"], 0.05),
        abs=1e-3)
    assert timing.read_fall == pytest.approx(
        liberty.interpolate(figures["loads_pf"], figures["read"]["fall"]["delay_ns"], 0.05),
        abs=1e-3)
    assert timing.setup == max(figures["setup"].values())
    assert timing.hold == max(figures["hold"].values())
    assert timing.width == figures["width"]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _timing_words(**changes):
    values = {"read-rise": "20", "read-fall": "15", "setup": "0.2", "hold": "0.1",
              "width": "0.3"} | changes
    return [word for name, value in values.items() for word in (f"--{name}", value)]


def test_verilog_command_writes_the_model(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "views" / "sram10t_8x8.v"
    assert cli.main(["verilog", "--out", str(out), "--data",
                     "design/sram10t_8x8.timing.yaml"]) == 0
    assert out.read_text() == COMMITTED.read_text()
    assert f"wrote {out}" in capsys.readouterr().out


def test_verilog_command_writes_given_figures(tmp_path):
    out = tmp_path / "m.v"
    assert cli.main(["verilog", "--out", str(out), *_timing_words()]) == 0
    assert "specparam WIDTH     = 0.3;" in out.read_text()


def test_verilog_command_needs_every_figure(tmp_path, capsys):
    words = _timing_words()
    assert cli.main(["verilog", "--out", str(tmp_path / "m.v"), *words[:-2]]) == \
        cli.EXIT_BAD_INPUT
    assert "--width" in capsys.readouterr().err
    assert not (tmp_path / "m.v").exists()


def test_verilog_command_takes_data_or_figures_not_both(tmp_path, capsys):
    assert cli.main(["verilog", "--out", str(tmp_path / "m.v"), "--data",
                     str(ROOT / "design" / "sram10t_8x8.timing.yaml"), *_timing_words()]) == \
        cli.EXIT_BAD_INPUT
    assert "not both" in capsys.readouterr().err
    assert not (tmp_path / "m.v").exists()


def test_verilog_command_refuses_missing_data(tmp_path, capsys):
    assert cli.main(["verilog", "--out", str(tmp_path / "m.v"), "--data",
                     str(tmp_path / "none.yaml")]) != 0
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "m.v").exists()


def test_verilog_command_refuses_a_zero_width(tmp_path, capsys):
    assert cli.main(["verilog", "--out", str(tmp_path / "m.v"), *_timing_words(width="0")]) == 2
    assert "width must be positive" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Comparison with the transistor-level pattern run
# ---------------------------------------------------------------------------

def _check(tmp_path, model_path, *logs):
    return cli.main(["verilog-check", "--model", str(model_path), "--work", str(tmp_path / "work"),
                     *map(str, logs)])


def _fixture_lines():
    return FIXTURE.read_text().splitlines()


def _write(tmp_path, lines):
    path = tmp_path / "edited.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def _sample_index(lines, name, row):
    return next(index for index, line in enumerate(lines)
                if line.split()[:3] == ["sample", name, str(row)])


def test_fixture_holds_every_read_and_the_figures():
    text = FIXTURE.read_text()
    assert text.startswith("* ")
    found = verilog.samples(text, "fixture")
    reads = pattern.Schedule(pattern.plan()).reads
    assert [(sample.pattern, sample.row) for sample in found] == [(read.pattern, read.row)
                                                                   for read in reads]
    assert re.search(r"^errors = 0\.0+e\+00$", text, re.M)
    assert re.search(r"^bits_read = 6\.40+e\+02$", text, re.M)


def test_model_agrees_with_the_tt_run(tmp_path, capsys):
    assert _check(tmp_path, COMMITTED, FIXTURE) == 0
    assert f"{FIXTURE}: 640 bits compared, 0 differ" in capsys.readouterr().out
    assert [path.name for path in (tmp_path / "work").iterdir()] == []


@pytest.mark.parametrize("read, wrong", [("1", "0"), ("0", "1")])
def test_one_flipped_bit_fails(tmp_path, capsys, read, wrong):
    lines = _fixture_lines()
    index = _sample_index(lines, "diagonal_zeros_5", 6)
    words = lines[index].split()
    column = words[3:].index(read)
    words[3 + column] = wrong
    lines[index] = " ".join(words)

    assert _check(tmp_path, COMMITTED, _write(tmp_path, lines)) == 1
    captured = capsys.readouterr()
    assert (f"diagonal_zeros_5 row 6 column {column}: transistor level {wrong}, "
            f"model {read}") in captured.err
    assert "640 bits compared, 1 differ" in captured.out


def test_a_missing_sample_line_fails(tmp_path, capsys):
    lines = [line for line in _fixture_lines() if line.split()[:3] != ["sample", "inverse", "4"]]
    assert _check(tmp_path, COMMITTED, _write(tmp_path, lines)) == 1
    captured = capsys.readouterr()
    assert "missing sample line for inverse row 4" in captured.err
    assert "632 bits compared, 0 differ" in captured.out


def test_an_extra_sample_line_fails(tmp_path, capsys):
    lines = _fixture_lines()
    index = _sample_index(lines, "checkerboard", 2)
    lines.insert(index, lines[index])
    assert _check(tmp_path, COMMITTED, _write(tmp_path, lines)) == 1
    assert "extra sample line for checkerboard row 2" in capsys.readouterr().err


def test_a_garbled_sample_line_fails(tmp_path, capsys):
    lines = _fixture_lines()
    index = _sample_index(lines, "diagonal_ones_2", 1)
    lines[index] = lines[index][:-2]
    assert _check(tmp_path, COMMITTED, _write(tmp_path, lines)) == 1
    assert "unparsed sample line 'sample diagonal_ones_2 1" in capsys.readouterr().err


def test_a_log_without_samples_fails(tmp_path, capsys):
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert _check(tmp_path, COMMITTED, FIXTURE, empty) == 1
    captured = capsys.readouterr()
    assert f"{empty}: no sample lines" in captured.err
    assert f"{FIXTURE}: 640 bits compared, 0 differ" in captured.out
    assert f"{empty}: 0 bits compared, 0 differ; FAILED" in captured.out


def test_a_model_that_reads_wrong_fails(tmp_path, capsys):
    broken = tmp_path / "broken.v"
    broken.write_text(COMMITTED.read_text().replace("q3 <= din;", "q3 <= ~din;"))
    assert _check(tmp_path, broken, FIXTURE) == 1
    assert "640 bits compared, 80 differ" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["model", "log"])
def test_missing_inputs_fail(tmp_path, capsys, missing):
    absent = tmp_path / "absent"
    model = absent if missing == "model" else COMMITTED
    log = absent if missing == "log" else FIXTURE
    assert _check(tmp_path, model, log) == 2
    assert f"{absent}: {missing} not found" in capsys.readouterr().err


def test_the_check_fails_without_iverilog(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert _check(tmp_path, COMMITTED, FIXTURE) == 1
    assert "iverilog not found on PATH" in capsys.readouterr().err


def test_a_model_that_does_not_compile_fails(tmp_path, capsys):
    broken = tmp_path / "broken.v"
    broken.write_text(COMMITTED.read_text().replace("endmodule", ""))
    assert _check(tmp_path, broken, FIXTURE) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_the_check_works_in_build_by_default(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["verilog-check", "--model", str(COMMITTED), str(FIXTURE)]) == 0
    assert list((tmp_path / "build").iterdir()) == []
