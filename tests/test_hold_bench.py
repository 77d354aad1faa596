# ---------------------------------------------------------------------------
# test_hold_bench.py  Hold bench against an inverter pair on its own
# ---------------------------------------------------------------------------
# The hold bench runs on the schematic of the cell with the loop closed
# through TH. The second simulation sweeps inverters 1 and 2 as two lone
# inverters, built from the same sizes, with no TH in the loop. In hold X
# equals Q, so both must give the same two lobes, in the same order.

from pathlib import Path

import pytest

from alybitsizer import batch, netlist, schematic, sizes, snm
from conftest import COMMITTED_SIZES, ROOT

TT = batch.Corner(name="tt", process="tt", temp=27, vdd=1.2)

PAIR_DECK = """* inverter_pair.sp  Inverters 1 and 2 of the bitcell on their own
vvdd vdd 0 {{vdd}}
vin  in  0 0
{devices}
.control
set wr_singlescale
dc vin 0 1.2 0.005
wrdata pair_forward.txt v(out1)
wrdata pair_backward.txt v(out2)
.endc
"""


def _device_line(device, drain, gate, source, body):
    return (f"x{device.name.lower()} {drain} {gate} {source} {body} {device.model} "
            f"L={device.l} W={device.w} nf=1 ad='W*0.29' as='W*0.29' "
            f"pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0")


FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.sizes.yaml"


# The committed sizes have nearly equal lobes, so only the first cut shows that a swap of lobes would fail the comparison.
@pytest.mark.parametrize("sizes_path, lobes_apart", [(COMMITTED_SIZES, False),
                                                     (FIRST_CUT, True)],
                         ids=["committed", "first_cut"])
def test_hold_snm_equals_inverter_pair(tmp_path, sizes_path, lobes_apart):
    design = sizes.load(sizes_path)
    schematic.write(design, tmp_path / "xschem", "alybitsizer schematic")
    schematic_netlist = netlist.build(tmp_path / "xschem" / "sram10t.sch", tmp_path / "netlist",
                                      "alybitsizer netlist")

    # bench on the schematic, loop closed through TH
    bench_folder = tmp_path / "bench"
    batch.run(ROOT / "benches" / "hold.sp", [schematic_netlist], TT, bench_folder)
    bench = snm.snm(snm.read_wrdata(bench_folder / "hold_forward.txt"),
                    snm.read_wrdata(bench_folder / "hold_backward.txt"))

    # lone inverters on one sweep
    devices = "\n".join([
        _device_line(design["MN1"], "out1", "in", "0", "0"),
        _device_line(design["MP1"], "out1", "in", "vdd", "vdd"),
        _device_line(design["MN2"], "out2", "in", "0", "0"),
        _device_line(design["MP2"], "out2", "in", "vdd", "vdd"),
    ])
    deck = tmp_path / "inverter_pair.sp"
    deck.write_text(PAIR_DECK.format(devices=devices))
    pair_folder = tmp_path / "pair"
    batch.run(deck, [], TT, pair_folder)
    pair = snm.snm(snm.read_wrdata(pair_folder / "pair_forward.txt"),
                   snm.read_wrdata(pair_folder / "pair_backward.txt"))

    assert not bench.monostable and not pair.monostable
    for bench_lobe, pair_lobe in zip(bench.lobes, pair.lobes):
        assert bench_lobe == pytest.approx(pair_lobe, rel=0.02)
    assert bench.snm_v == pytest.approx(pair.snm_v, rel=0.02)
    if lobes_apart:
        assert abs(pair.lobes[0] - pair.lobes[1]) > 0.05 * max(pair.lobes)
