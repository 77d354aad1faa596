# Floorplan of the 10T Cell

## 1. Strips

The cell is drawn in three device strips between the VSS edge (bottom) and the VDD edge (top). Every distance is taken from the rule table of the layout generator, and every strip grows with the sizes in the sizes file, so the area that the sizer scores is the area that is drawn. The strips and bands are listed in the following table from the bottom up.

| Band or strip | Holds | Height set by |
|---|---|---|
| Bottom band | VSS met1 rail, gate contact of MNR, R met3 line over it | rail, met1 spacing and the pad's met1 landing; licon.14 to the MNR diffusion |
| Read strip | MNR alone, its channel along x, Q contact at the left under the inverter-1 pad and DOUT contact to the right, p-tap at the right edge | width of MNR |
| Lower band | gate contacts of inverter 1 (Q), MNH (WB) and MNW (W), WB met3 line over them | poly.2 from the pads to the MNR gate and licon.14 to both diffusions |
| Nfet row | MN1, MN2, MNH and MNW on one diffusion, QB, VSS, X, Q, DIN | widest nfet of the row |
| Gap | gate contact of inverter 2 (QB), li straps of QB, X, Q and DIN between the rows, N-well edge | licon.14 below the pad and licon.9 with psdm above it (0.595 um) |
| Pfet row | MP1, MP2, MPH and MPW on one diffusion, QB, VDD, X, Q, DIN, then an island Q, MPR, DOUT | widest pfet of the row |
| Top band | VDD met1 rail, gate contacts of MPH (W), MPW (WB) and MPR (RB), RB met3 line over them, n-tap on the left | licon.9 to the pfet diffusion; rail, met1 spacing and the pad's landing |

The first layout contacted both inverter gates in the gap between the rows, on two pads 0.42 um apart, so the gap was 1.015 um. Inverter 1 is now contacted in the lower band, beside the transmission gates of the nfet row, so the gap holds one pad.

## 2. Nets

The nets are joined as follows.

| Net | Joined by |
|---|---|
| Q | li from the Q contact of MNR up to the inverter-1 pad; met1 from that pad up to the nfet row and along it to the nfet Q contact; li strap from there to the pfet Q contact; met1 over the pfet row to the Q contact of MPR |
| QB | li strap between the QB contacts, li across the gap to the inverter-2 pad |
| X | li strap between the X contacts |
| VSS | li from the nfet VSS contact down over the MNR gate to the rail, and mcons from the p-tap to the rail |
| VDD | li from the pfet VDD contact up to the n-tap, mcons to the rail |
| DIN | li strap between the DIN contacts, met1 from the nfet DIN contact to the DIN met2 line |
| DOUT | met1 from the MPR and MNR DOUT contacts to the DOUT met2 line |
| W, WB, R, RB | pad, mcon, met1, via1, met2 and via2 to the met3 line |

Four met3 lines run across the cell, 0.33 um wide where a via2 lands (m3.1 is 0.30 um and m3.4 adds 0.065 um), in the order R, WB, W and RB from the bottom. R, WB and RB lie over the rows of pads that they serve, so MNR, MNH and MPR reach them with no met2 run. W lies over the gap. MNW and MPH reach W on met2 segments at their own gate columns, and MPW reaches WB on a met2 segment offset one track to the right of its gate, because a column that reaches both lines from opposite bands would otherwise overlap itself.

## 3. Taps, rails and seams

The cell keeps its own ties, so a lone cell is clean in Magic's full rules. The p-tap lies at the bottom right beyond the DOUT end of MNR and touches the VSS edge and the right edge, so mirrored copies share it. The n-tap lies at the top left beside the gate contacts of the top band, 0.18 um inside the edge (difftap.10 for a lone cell), so mirrored copies are 0.36 um apart against 0.27 um. The rails are 0.14 um inside the cell (0.28 um once mirrored) where gate contacts sit below them, and 0.33 um over the taps and at the vias to the supply met2, where the mcons and via1s lie. The mcons of a rail are centred 0.20 um from the edge (0.23 um between mirrored copies against ct.2 0.19 um), and the supply via1s 0.20 um from the edge (0.25 um against via.2 0.17 um). VDD runs in met2 on the left edge, over the n-tap, and VSS on the right edge, over the p-tap, so both supply via1s sit on a wide part of their rail.

The gap between the rows is 0.595 um, so low-threshold implant boxes of the two rows would lie 0.235 um apart against lvtn.1a 0.38 um. Where the boxes of both rows cover the same columns they are joined across the gap, and where they cannot be joined cleanly the gap grows to 0.74 um.

Every same-net spacing across a seam is therefore either shared or at least 0.02 um over its rule. The first cell had three such spacings exactly at their rules (tap 0.270, mcon 0.190 and via1 0.170 um).

## 4. Expected size

With the sizes of the read-stable cell in the sizes file (MNR 0.42/1.91 um, MP2 and MPH 1.01 um wide), this plan gives about 5.05 by 4.62 um, 23.3 um2, against 6.74 by 4.22 um, 28.44 um2, for the first floorplan. The lower band is 0.78 um because the pads of MNW and MNH lie over the long gate of MNR, and the pfet row is as tall as its widest pfet. The sizer scores this plan's area, so `make size` is run again on it.
