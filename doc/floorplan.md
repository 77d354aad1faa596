# Floorplan of the 10T Cell

## 1. Strips

The cell is drawn in three device strips between the VSS edge (bottom) and the VDD edge (top). Every distance is taken from the rule table of the layout generator, and every strip grows with the sizes in the sizes file, so the area that the sizer scores is the area that is drawn. The strips and bands are listed in the following table from the bottom up.

| Band or strip | Holds | Height set by |
|---|---|---|
| Bottom band | VSS met1 rail, gate contact of MNR with its stack to the R met3 line | poly.2 to the mirrored copy's pad and licon.14 to the MNR diffusion (0.545 um) |
| Read strip | MNR alone, its channel along x, Q contact at the left under the inverter-1 pad and DOUT contact to the right, p-tap at the right | width of MNR |
| Lower band | gate contacts of inverter 1 (Q), MNH (WB) and MNW (W), WB met3 line over them | poly.8, poly.2 and licon.8a from the MNR gate below, licon.14 to the nfet row (0.78 um) |
| Nfet row | MN1, MN2, MNH and MNW on one diffusion, QB, VSS, X, Q, DIN | widest nfet of the row |
| Gap | gate contact of inverter 2 (QB), li straps of QB, X, Q and DIN between the rows, N-well edge, W met3 line | licon.14 below the pad and licon.9 with psdm above it (0.595 um) |
| Pfet row | MP1, MP2, MPH and MPW on one diffusion, QB, VDD, X, Q, DIN, then an island Q, MPR, DOUT | widest pfet of the row and MPR |
| Top band | VDD met1 rail, gate contacts of MPH (W), MPW (WB) and MPR (RB), RB met3 line, n-tap on the left | licon.9 to the pfet diffusion and the pad's met1 under the rail, and equally poly.6, the n-tap and difftap.10 (0.73 um) |

The first layout contacted both inverter gates in the gap between the rows, on two pads 0.42 um apart, so the gap was 1.015 um. Inverter 1 is now contacted in the lower band, over the Q contact of MNR, so the gap holds one pad. The gate contact of MNR sits 0.27 um from the VSS edge, and its mcon, via1 and via2 stack 0.41 um from the edge on an li strip, clear of the rail. The npc of that contact reaches the edge and joins the mirrored copy's.

The pads of MNH and MNW lie over the long gate of MNR, so the lower band is 0.78 um. A pad over a source or drain of MNR would need only 0.55 um, but a read nfet long enough for read stability runs under both.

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
| DOUT | met1 from the DOUT contact of MPR and from the top of the DOUT contact of MNR to the DOUT met2 line |
| W, WB, R, RB | pad, mcon, met1, via1, met2 and via2 to the met3 line |

Four met3 lines run across the cell, 0.33 um wide (m3.1 is 0.30 um, and m3.4 adds 0.065 um around a via2), in the order R, WB, W and RB from the bottom. R, WB and RB lie over the stacks that they serve, so MNR, MNH and MPR reach them with no met2 run. W lies over the gap. MNW and MPH reach W on met2 segments at their own gate columns, and MPW reaches WB on a met2 segment 0.41 um right of its gate, because a column that reaches both lines from opposite bands would otherwise overlap itself. DIN runs 0.35 um right of that segment, the stack of MPR 0.35 um further and DOUT 0.35 um beyond it. Below the VSS via1, DOUT steps left by 0.11 um, so that the via1 landings of DOUT rather than the plain line set the width beside the VSS strip.

## 3. Taps, rails and seams

The cell keeps its own ties, so a lone cell is clean in Magic's full rules. The p-tap lies at the bottom right beyond the DOUT end of MNR and ends 0.145 um inside the VSS edge and the right edge. Its psdm is drawn to both edges, so it encloses the tap by 0.145 um against psd.5a 0.125 um in a lone cell and at the edge of an array, and the taps of mirrored copies are 0.29 um apart against difftap.3 0.27 um. The li over the tap runs to both edges and joins the mirrored copy's. Where MNR is too short to hold its gate stack clear of the VSS column, the stack moves past its drain and the p-tap moves right. The n-tap lies at the top left beside the gate contacts of the top band, 0.18 um inside the edge (difftap.10 for a lone cell), so mirrored copies are 0.36 um apart against 0.27 um. The rails are 0.14 um inside the cell (0.28 um once mirrored) where gate stacks sit below them, and 0.315 um over the taps, at the VSS column and at the vias to the supply met2, where the mcons and via1s lie. The mcons of a rail are centred 0.20 um from the edge (0.23 um between mirrored copies against ct.2 0.19 um), and the supply via1s 0.18 um from the edge (0.21 um against via.2 0.17 um). VDD runs in met2 on the left edge, over the n-tap, and VSS on the right edge, over the p-tap, so both supply via1s sit on a wide part of their rail.

The gap between the rows is 0.595 um, so low-threshold implant boxes of the two rows would lie 0.235 um apart against lvtn.1a 0.38 um. Where the boxes of both rows cover the same columns by at least 0.38 um they are joined across the gap, and otherwise the gap grows to 0.74 um.

Every same-net spacing across a seam is therefore either shared or at least 0.02 um over its rule.

## 4. Size

`alybitsizer layout` prints the height of each band and the width of each part with the cell's size. The figures below are its output on the committed sizes.

The committed cell measures 4.78 by 4.20 um, 20.08 um2. Its band heights are given in the following table from the bottom up, and its widths in the table after it.

| Band or strip | Height (um) |
|---|---:|
| Bottom band | 0.545 |
| Read strip (MNR 0.42 um wide) | 0.420 |
| Lower band | 0.780 |
| Nfet row | 0.430 |
| Gap | 0.595 |
| Pfet row (MP2 0.70 um wide) | 0.700 |
| Top band | 0.730 |

| Part | Width (um) |
|---|---:|
| VDD edge to island 1 | 0.325 |
| Island 1 (four gates) | 2.940 |
| Island gap and MPR | 1.190 |
| MPR to the VSS strip edge | 0.325 |

The width is set by the diffusion of the pfet row: the two islands, the island gap of difftap.3 and the 0.18 um that a lone cell's N-well needs at each side. The met2 tracks right of MPW would need 4.765 um, and the read strip, with MNR 2.89 um long and the p-tap beyond it, 4.71 um. The height is the sum of the rows and of five bands that rules alone set, and the lower band, 0.78 um over the long gate of MNR, is the largest of them. The first floorplan gave 28.44 um2 for its own sizes, and the sizes committed here would measure 7.62 by 3.88 um, 29.57 um2, in it, because it laid MNR across the nfet row's width.
