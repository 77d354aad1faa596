# Floorplan of the 6T Peer Cell

## 1. Bands

The peer cell is drawn in two device rows between the VSS edge (bottom) and the VDD edge (top). Every distance is taken from the rule table of the layout generator, the same table and seam constants as the 10T cell, and the rows and columns grow with the sizes in the peer's sizes file. The bands are listed in the following table from the bottom up.

| Band or row | Holds | Height set by |
|---|---|---|
| Bottom band | VSS met1 rail, p-tap, gate contacts of MA1 and MA2, WL met1 line | m1.2 from the pads' met1 to the narrow rail, and licon.14 to the nfet diffusion |
| Nfet row | MA1, MN2, MN1 and MA2 on one diffusion, BL, Q, VSS, QB, BLB | widest nfet |
| Gap | gate contact of inverter 1 (Q), li straps of Q and QB, N-well edge | licon.14 below the pad and licon.9 above it (0.595 um) |
| Pfet row | MP2 and MP1 on one diffusion, Q, VDD, QB | widest pfet |
| Top band | gate contact of inverter 2 (QB), n-tap on its right, VDD met1 rail | li.3 from the pad's li to the pfet contacts, then m1.2 to the narrow rail |

The first layout contacted both inverter gates in the gap, on two pads 0.42 um apart, so the gap was 1.015 um. Inverter 2 is now contacted above the pfet row, so the gap holds one pad. Where low-threshold boxes of the two rows cannot be joined across the gap, the gap grows to 0.74 um, as in the 10T cell.

## 2. Nets

The nets are joined as follows.

| Net | Joined by |
|---|---|
| Q | li strap between the Q contacts, li across the gap to the inverter-1 pad |
| QB | li strap between the QB contacts, mcon on the pfet contact, met1 over the pfet row and up to the inverter-2 pad |
| VSS | li from the nfet VSS contact down to the p-tap, mcons to the rail |
| VDD | li from the pfet VDD contact up to the n-tap, mcons to the rail |
| BL, BLB | mcon, met1 and via1 on the end contacts of the nfet row, met2 line over the full height |
| WL | pads of MA1 and MA2, mcons, met1 line across the cell |

The WL line runs at the pads' height where the VSS rail is narrow, and it rises to pass 0.14 um over the wide part of the rail above the p-tap between the pads. Q and QB carry li labels for probing.

## 3. Taps, rails and seams

The cell keeps its own ties, so a lone cell is clean in Magic's full rules. The p-tap lies between the word-line pads and ends 0.145 um inside the VSS edge, to which its psdm is drawn, so psdm encloses it by 0.145 um against psd.5a 0.125 um and the taps of copies mirrored about that edge are 0.29 um apart against difftap.3 0.27 um. Its li runs to the edge and joins the mirrored copy's. The tap is one licon high, and its licons are centred 0.275 um from the edge. The n-tap lies right of the inverter-2 pad, 0.18 um inside the VDD edge and the right edge (difftap.10 for a lone cell), so mirrored copies are 0.36 um apart against 0.27 um. The rails are 0.14 um inside the cell and 0.315 um over the taps, where the mcons lie. The mcons are centred 0.20 um from the edge (0.23 um between mirrored copies against ct.2 0.19 um).

The bit-line diffusions end 0.145 um inside the side edges, so those of the next column lie 0.29 um away against difftap.3 0.27 um. A low-threshold box that reaches a bit-line end is drawn to the side edge, so that mirrored copies merge.

Every spacing across a seam is therefore shared or at least 0.02 um over its rule.

The cell has no supply met2. In an array the VSS rails of different row pairs, and likewise the VDD rails, must be joined by the level above.

## 4. Size

With the committed sizes (all six devices 0.42/0.35 um) the cell is 3.18 by 2.84 um, 9.03 um2, against 3.22 by 3.44 um, 11.08 um2, for the first floorplan. The gap is 0.42 um lower, and the bottom band is 0.175 um lower because the word line steps over the wide part of the VSS rail. The peer's sizer scores gate area rather than this area, so the sizes file stands.
