# alybitsizer

alybitsizer sizes transmission-gate SRAM bitcells on SKY130 at a supply of 1.2 V. Its first cell, sram10t, is the process-variation tolerant 10T cell of Singh, Mathew, Mohanty and Pradhan (section III). Two inverters hold the bit, a hold gate (TH) closes the loop in hold and read, a write gate (TW) drives Q from Data_In, and a read gate (TR) connects Q to Data_Out at full swing, so the cell needs no precharge and no sense amplifier. A logic-rule 6T cell, sram6t, is the reference peer.

## 1. Design

The ten devices are sized in design/sram10t.sizes.yaml, the one design source that every generator reads. The xschem schematic and symbol, the KLayout layout and mirrored 2x2 and 3x3 arrays are all built from it. The sized cell measures 6.44 by 4.36 um (28.08 um2).

The cell is read-stable into any load on Data_Out. With Data_Out held at either rail and R asserted, its read butterfly keeps two lobes at every corner and under mismatch, so a read cannot flip it however long the line takes to charge, and the load sets only the access time. The read nfet MNR is a long standard nfet (0.42/1.57 um), so the hold path of MP2 and TH wins against it, and the read of a 1 rests mainly on MPR, a standard pfet of 0.96/0.42 um. MNR is drawn across the width of the cell, because n-diffusion must keep 0.34 um from the N-well of the upper half (difftap.9).

The cell ports are listed in the following table, in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| DIN | input | Data_In line of the column, vertical met2 |
| DOUT | output | Data_Out line, driven only while R is asserted, vertical met2 |
| W, WB | input | write select and its complement, horizontal met3 |
| R, RB | input | read select and its complement, horizontal met3 |
| VDD, VSS | supply | 1.2 V and ground, met1 rails on the top and bottom edges and met2 on the side edges |

The layout places the nfets in one row and the pfets in an N-well row, each with its own tap, so a lone cell is tied and the cell is clean when mirrored about any edge. The storage nodes carry the labels Q, QB and X for probing.

The 6T peer has two cross-coupled inverters and two nfet access devices, sized in design/sram6t.sizes.yaml. Its schematic, symbol and layout are built from that file in the same way. It is drawn to the same primitives and rules as the 10T cell, with both inverters' gates running through the nfet and pfet rows and a met1 word line, in 3.22 by 3.44 um (11.08 um2). Its ports are listed in the following table, in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | inout | bit line and its complement |
| WL | input | word line |
| VDD, VSS | supply | 1.2 V and ground |

## 2. Use

Two commands cover the daily work. Both create the virtual environment in .venv on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every view of the default design into build/ from the committed sizes files (schematics, netlists and layouts of sram10t and sram6t, layouts of the 10T cell's 2x2 and 3x3 arrays, and the bench parameters of the spec file), prints the sizes and the prediction table |
| `make test` | runs the unit tests, then `signoff run signoff/sram10t.toml` whole, then prints signoff/pending |

`make update-views` copies the schematics and symbols just built over the committed ones in views/xschem after a change of sizes or generator. Only `make size` runs a sizing, and neither CI nor a fault's build calls it. Every command writes only into the folder that its `--out` names, and `alybitsizer schematic` writes into build/xschem when none is given.

The spec file (specs/sram10t.yaml) drives what the tool simulates. Its Data_Out load (data_out_load_ff, 50 fF) reaches every bench that loads Data_Out (read_disturb and write) as the parameter dout_load, in `size`, in `predict` and in the signoff runs, which include build/benches/params.spice written from it by `alybitsizer params`. The locked row read_no_flip is specified at 50 fF, which the committed spec file keeps. Its monte_carlo count and seed set the tool's own mismatch runs, in which sample i takes seed (seed + i - 1), so a seed of 1 draws the same samples as signoff.

`make full` runs `signoff run signoff/sram10t_full.toml`, which adds the skewed corners sf and fs at -40 C and 85 C and the 500-sample mismatch rows, in about ⟦FULL_MIN⟧ minutes on 8 cores. A release needs SIGNOFF PASS from both `make test` and `make full` on the same commit, so the full run keeps a row on signoff/pending until it has passed on the current layout.

No make goal runs the device stage. `alybitsizer characterise` sweeps ID of each of the four flavours at each of the seven corners into build/characterise/ (28 ngspice runs, one thread each, sharing the cores), and `alybitsizer fit` fits one alpha-power model per flavour and corner into design/fits.json and writes its errors into doc/fits.md. On 8 cores the sweeps took 17 s and the fits about 23 s in the run that made the committed fits. Their medians are at most 4.5%, but 18 of the 28 fits miss the stated worst error of 20% in places, which stand on signoff/pending. The grid ends at L = 1.4 um and the sizer searches L up to 3.0 um, because a read-stable cell wants a long read nfet. Sweeps at L = 2.0 and 3.0 um, run once to judge this, put the committed nfet_01v8 fits within 11% of the on-current there at every corner, and tests/test_characterise.py holds them within 15% at 2.5 and 3.0 um. A refit on a grid extended to 3.0 um made the short devices worse (24 of 28 fits missed), so the committed fits keep the grid.

`alybitsizer size --cell sram6t` sizes the peer. It searches the hand model of alybitsizer.peer for the least gate area that meets the peer's criteria at all seven corners, with the cell kept symmetric. The six smallest candidates that meet them are run with the peer_read bench on the schematic netlist at every corner, and the smallest whose read SNM holds there is written together with its worst figures. The default count is 2000 candidates. ⟦PEER_RUN⟧ `make size` runs both sizings and then `make update-views`.

## 3. Sizing and Prediction

`make size` runs `alybitsizer size`, which sizes the cell in two stages and rewrites design/sram10t.sizes.yaml and the committed views. Neither stage is given a start candidate. The first stage scores 8000 candidates of flavour, W and L on the hand model (alybitsizer.model) at the seven corners of both locked files, with a margin on each row. It draws a quarter of them at random, with small devices drawn more often, and evolves the best 40 by differential evolution on the snapped grid for the rest. A candidate whose layout plan is over the cell_area row is scored on its area alone, without the hand model, and is not counted. The second stage refines the 8 best by differential evolution (scipy, seed 1, 24 candidates at most, of which repeats are run once) with ngspice runs, on the schematic netlist, of every bench that a binding row of signoff/sram10t.toml names, at the corners where the row holds. Benches that feed only stretch rows are not run, and a mismatch row is judged on one nominal run at its corner. The objective is the cell area of the layout generator's own plan, with the total gate area breaking ties. The chosen candidate is then run on the schematic netlist for every mismatch row, with the spec file's count and seed, and the sizes file's header records those figures. `alybitsizer size --cell sram6t` sizes the peer on its own criteria (see alybitsizer.peer).

The run that made the committed sizes scored 8000 hand candidates and ran 24 candidates in ngspice, with 720 ngspice runs, in 1441 s on 8 cores. Its mismatch runs of the chosen candidate took another 150 s. doc/sizing.md compares it with a plain black-box search of the same count and seed, also without a start candidate, which took ⟦BB_SECONDS⟧ s and ⟦BB_RUNS⟧ ngspice runs ⟦BB_RESULT⟧. ⟦SEED2⟧

The margins that the two stages hold are given in the following table. The hand stage holds wider margins where the hand model is known to read optimistic, so that its best candidates still clear the margins of the second stage.

| Row | Second stage, ngspice | Margin | First stage, hand model | Margin |
|---|---|---|---|---|
| hold_snm | hold.snm_mv | 25 mV | hold SNM | 25 mV |
| hold_snm_mc_mean, hold_snm_mc500_mean | hold.snm_mv at 0.9 V and tt | 40 mV | hold SNM at 0.9 V | 40 mV |
| read_no_flip | read_disturb.flips and margin_mv | no flip, 80 mV | lowest Q of a 1 (highest of a 0) in a read into the spec file's load, against the trip point | 130 mV |
| read_no_flip_mc, read_margin_mc_mean | read_disturb at the row's corner | no flip, 80 mV | as read_no_flip | |
| read_snm_any_load | read.snm_mv, smallest of the four lobes | 70 mV | read SNM of both butterflies | 90 mV |
| read_snm_mc_mean | read.snm_mv at the row's corner | 70 mV | as read_snm_any_load | 90 mV |
| write_time, write_time_mc | write.t90_ns, printed only if both bits settled | 0.2 ns | t90 of the worse edge | 0.2 ns |
| write_time | | | settling of Q, QB and X before TH closes | 0.2 ns inside the 1.0 ns of W |
| read_after_write | write.read_after_write_flips | no lost bit | | |
| hold_leakage | leakage.ileak_na at tt | 0.2 nA | sum of off currents at tt | 0.3 nA |
| cell_area | layout plan | none | layout plan | none |

A butterfly with one lobe has a read SNM of zero whatever the sizes, so where the hand model finds one, the first stage follows the DC divider of Q against the trip point of inverter 1 instead, which is negative past it. The read SNM margin of 70 mV is chosen so that the goal read_snm_mc_4sigma holds with a sigma of about 14 mV at sf_cold.

`alybitsizer predict` (also part of `make`) prints each hand figure beside the same figure from the project's own bench deck run on the schematic, with the spec file's bench parameters, and beside the extracted figure of the last signoff run (build/signoff/sram10t/spec/values.csv), with the percent difference. A hold SNM prediction more than 15% from ngspice is printed as a miss. `alybitsizer predict --sizes design/sram6t.sizes.yaml` prints the peer's read SNM beside its peer_read bench and its other hand figures alone. The table below came from `alybitsizer predict` on the committed sizes after `make test`.

⟦PREDICT_TABLE⟧

## 4. Benches

Each bench is a plain ngspice deck under benches/ that instantiates the cell by name and is fed from {vdd}. signoff supplies the models, the corner and the cell netlists, and runs every bench on the extracted netlist. The decks that load Data_Out take the parameter dout_load from the spec file and define no default. Transients start the cell by a write, never by .ic with uic. The benches are listed in the following table.

| Bench | Stimulus | Figure |
|---|---|---|
| hold | hold state, Q forced and QB read, then QB forced and Q read | snm_mv, the smaller lobe of the butterfly, and hold_lobe0_mv and hold_lobe1_mv |
| read | as hold with R asserted, Data_Out held at vdd and then at 0 V | snm_mv, the smallest lobe of both butterflies, and each lobe (read_high_lobe0_mv to read_low_lobe1_mv); a butterfly with one lobe prints its surviving lobe beside the measured 0 |
| read_disturb | a 1 written and read 16 times into dout_load with Data_Out reset to 0 V before each read, then a 0 with Data_Out reset to vdd; each read lasts 1.6 ns per fF of dout_load (80 ns into 50 fF), at least 1.8 times the slowest read of the seven corners; a DC sweep then gives the trip point of inverter 1 | the level of Data_Out and Q at the end of each read (dout1_1_v to dout0_16_v), dout1_min_mv, dout0_max_mv, reads_short (reads that did not reach 90% of the swing), flips (Q sampled 1.5 ns after each read, printed only when no read fell short), q1_min_mv, q0_max_mv, trip_mv and margin_mv, the closest approach of Q to the trip point |
| write | writes of 1 over 0 and 0 over 1 with W asserted for exactly 1.0 ns at 50% and 100 ps edges, into dout_load; each bit is checked 5 ns after W falls and counts as settled when Q lies within 10% of vdd of its rail and X within 10% of vdd of Q; then each write again with R asserted 0.5 ns after W falls and Data_Out at the old value | t90_write1_ns, t90_write0_ns, unsettled_bits, t90_ns (the worse edge, printed only if both bits settled) and read_after_write_flips |
| write_trip | DC sweep of Data_In with W asserted | trip_mv, where X rises through Data_In |
| leakage | a 1 and then a 0 held with Data_In and Data_Out at each pair of rails, 25 ns each | ileak_na, the worst sum of the currents of every source at vdd, printed only if the bit held |
| retention | the hold butterfly at every supply from vdd down to 20 mV in 10 mV steps | drv_mv, the lowest supply with two lobes, bracketed by the first with one; an error if the sweep never collapses or never shows two lobes |
| access | a 1 read with Data_Out released from 0 V, then a 0 from vdd, load {cload} | t50_ns, R at 50% to Data_Out at 50%, worse edge, printed only if both reads cross inside their 400 ns window and the bit held |
| peer_read | sram6t with WL asserted and both bit lines at vdd, forced as in hold | snm_mv |

The minimum gap from W falling to R rising is 0.5 ns, both at 50%. The write bench checks it at every corner, and the row read_after_write of the project's own configuration holds it to no lost bit.

The SNM is computed by alybitsizer.snm, the bench's post script, from the two curves that the deck writes. A butterfly with no lobe beside its metastable point is a measured SNM of zero, flagged monostable, and a curve that does not span the sweep or a file that does not parse is an error.

⟦FIGURES⟧

## 5. Sign-off

The project needs the `signoff` command of the machine. It runs the kit's KLayout DRC deck and Magic's full rules, Magic's extraction with R and C, netgen's LVS with device sizes, the benches on the extracted netlists and the planted faults of tests/faults/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on signoff/pending with its reason, and such a commit is not signed off.

The specification is locked in signoff/sram10t.limits.toml and signoff/sram10t_full.limits.toml, which are copies of the shared lock and are never edited here.

## 6. Requirements

The machine must provide Python 3.11, xschem, ngspice, Magic, netgen, KLayout, `signoff` and the sky130A kit under $PDK_ROOT. The Python packages are installed into .venv from pyproject.toml.
