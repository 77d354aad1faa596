# ---------------------------------------------------------------------------
# test_predict.py  Prediction table against ngspice and extraction
# ---------------------------------------------------------------------------

import pytest

from alybitsizer import predict

CASES = "tests/cases/predict"


def test_values_of_a_signoff_run():
    values = predict.read_values(f"{CASES}/values.csv")
    assert values[("hold_snm", "ss_cold")] == 507.4
    assert ("hold_snm", "sf_cold") not in values


def test_missing_values_file_is_none(tmp_path):
    assert predict.read_values(tmp_path / "values.csv") is None


def test_garbled_values_file_fails():
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.read_values(f"{CASES}/garbled.csv")


def test_values_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(predict.PredictError, match="columns"):
        predict.read_values(path)


@pytest.mark.parametrize("hand, ngspice, miss", [
    (115.1, 100.0, True),      # just past 15% above
    (114.9, 100.0, False),
    (84.9,  100.0, True),      # just past 15% below
    (85.1,  100.0, False),
])
def test_hold_miss_just_past_the_limit(hand, ngspice, miss):
    line = predict.Line("sram10t", "hold_snm", "tt", "mV", hand, ngspice)
    assert line.miss is miss


def test_only_hold_snm_is_a_miss():
    line = predict.Line("sram10t", "write_time", "tt", "ns", 2.0, 1.0)
    assert not line.miss


def test_difference_sign():
    line = predict.Line("sram10t", "hold_snm", "tt", "mV", 110.0, 100.0, 120.0)
    assert line.schematic_pct == pytest.approx(10.0)
    assert line.extracted_pct == pytest.approx(-100 / 12)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_predict_prints_the_table(tmp_path, capsys):
    from alybitsizer import cli

    status = cli.main(["predict", "--spec", "tests/cases/size/short.yaml",
                       "--config", "tests/cases/size/short.toml",
                       "--values", f"{CASES}/values.csv", "--work", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 0
    hold = [line.split() for line in printed.splitlines() if line.startswith("sram10t  hold_snm")]
    assert [fields[2] for fields in hold] == ["tt", "ss_cold", "ff_hot"]

    # hand, schematic and extracted hold SNM at tt, each within 15%
    hand, schematic, extracted = float(hold[0][4]), float(hold[0][5]), float(hold[0][7])
    assert extracted == 461.9
    assert abs(hand - schematic) < 0.15 * schematic
    assert "0 hold SNM misses" in printed

    # the leakage bench is listed, so its figure stands beside the hand one
    leakage = [line.split() for line in printed.splitlines() if line.startswith("sram10t  hold_leakage  tt")]
    assert leakage and leakage[0][5] != "-"
