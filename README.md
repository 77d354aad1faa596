# alybitsizer

alybitsizer sizes transmission-gate SRAM bitcells on SKY130 at a supply of 1.2 V. Its first cell, sram10t, is the process-variation tolerant 10T cell of Singh, Mathew, Mohanty and Pradhan (section III). Two inverters hold the bit, a hold gate (TH) closes the loop in hold and read, a write gate (TW) drives Q from Data_In, and a read gate (TR) connects Q to Data_Out at full swing, so the cell needs no precharge and no sense amplifier. A logic-rule 6T cell, sram6t, is the reference peer.

## 1. Design

The ten devices are sized in design/sram10t.sizes.yaml, the one design source that every generator reads. The xschem schematic and symbol, the KLayout layout and a mirrored 2x2 array are all built from it.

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
| `make` | builds every view of the default design into build/ from the committed sizes files (schematics, netlists and layouts of sram10t and sram6t, and layouts of the 10T cell's 2x2 and 3x3 arrays), prints the sizes and the prediction table |
| `make test` | runs the unit tests, then `signoff run signoff/sram10t.toml` whole, then prints signoff/pending |

`make update-views` copies the schematics and symbols just built over the committed ones in views/xschem after a change of sizes or generator. Only `make size` runs a sizing, and neither CI nor a fault's build calls it.

`make full` runs `signoff run signoff/sram10t_full.toml`, which adds the skewed corners sf and fs at -40 C and 85 C and the 500-sample mismatch rows, in about 3 minutes on 8 cores. A release needs SIGNOFF PASS from both `make test` and `make full` on the same commit, so the full run keeps a row on signoff/pending until it has passed on the current layout.

No make goal runs the device stage. `alybitsizer characterise` sweeps ID of each of the four flavours at each of the seven corners into build/characterise/ (28 ngspice runs, one thread each, sharing the cores), and `alybitsizer fit` fits one alpha-power model per flavour and corner into design/fits.json and writes its errors into doc/fits.md. On 8 cores the sweeps took 17 s and the fits about 23 s in the run that made the committed fits. Their medians are at most 4.5%, but 18 of the 28 fits miss the stated worst error of 20% in places, which stand on signoff/pending.

`alybitsizer size --cell sram6t` sizes the peer. It searches the hand model of alybitsizer.peer for the least gate area that meets the peer's criteria at all seven corners, with the cell kept symmetric. The six smallest candidates that meet them are run with the peer_read bench on the schematic netlist at every corner, and the smallest whose read SNM holds there is written together with its worst figures. The default count is 2000 candidates. The committed run stopped at 1704, when no new candidate was left near the best, and took 61 s on 8 cores. `make size` runs both sizings and then `make update-views`.

## 3. Sizing and Prediction

`make size` runs `alybitsizer size`, which sizes the cell in two stages and rewrites design/sram10t.sizes.yaml and the committed views. The first stage scores 3000 candidates of flavour, W and L on the hand model (alybitsizer.model) at the seven corners of both locked files, with a margin on each row. The second refines the 8 best by differential evolution (scipy, seed 1, 24 candidates at most, of which repeats are run once) with ngspice runs, on the schematic netlist, of every bench that a binding row of signoff/sram10t.toml names, at the corners where the row holds. Benches that feed only stretch rows are not run, and a mismatch row is judged on one nominal run at its corner. The objective is the cell area of the layout generator's own plan, with the total gate area breaking ties. `alybitsizer size --cell sram6t` sizes the peer on its own criteria (see alybitsizer.peer).

The run that made the committed sizes scored 3000 hand candidates and ran 23 distinct candidates of the 24 that differential evolution proposed, with 529 ngspice runs, in 754 s on 8 cores. Its black-box comparison (`--compare`) took another 452 s and 552 runs without reaching a candidate that met every row.

The margins that the two stages hold are given in the following table. The hand stage holds wider margins where the hand model is known to read optimistic, so that its best candidates still clear the margins of the second stage.

| Row | Second stage, ngspice | Margin | First stage, hand model | Margin |
|---|---|---|---|---|
| hold_snm | hold.snm_mv | 25 mV | hold SNM | 25 mV |
| hold_snm_mc_mean, hold_snm_mc500_mean | hold.snm_mv at 0.9 V and tt | 40 mV | hold SNM at 0.9 V | 40 mV |
| read_no_flip | read_disturb.flips and margin_mv | no flip, 80 mV | lowest Q of a 1 (highest of a 0) in a read into 50 fF, against the trip point | 130 mV |
| read_no_flip_mc, read_margin_mc_mean | read_disturb at the row's corner | no flip, 80 mV | as read_no_flip | |
| write_time, write_time_mc | write.t90_ns, printed only if both bits held | 0.2 ns | t90 of the worse edge | 0.2 ns |
| write_time | | | settling of Q, QB and X before TH closes | 0.2 ns inside the 1.0 ns of W |
| read_after_write | write.read_after_write_flips | no lost bit | | |
| hold_leakage | leakage.ileak_na at tt | 0.2 nA | sum of off currents at tt | 0.3 nA |
| cell_area | layout plan | none | layout plan | none |

doc/sizing.md compares the search with a plain black-box search of the same count. `alybitsizer predict` (also part of `make`) prints each hand figure beside the same figure from the project's own bench deck run on the schematic, and beside the extracted figure of the last signoff run (build/signoff/sram10t/spec/values.csv), with the percent difference. A hold SNM prediction more than 15% from ngspice is printed as a miss. The table below came from `alybitsizer predict` on the committed sizes after `make test`.

| Row | Corner | Hand | Schematic | Extracted |
|---|---|---:|---:|---:|
| hold_snm (mV) | tt | 470.8 | 470.1 | 476.9 |
| hold_snm (mV) | ss_cold | 522.1 | 521.3 | 526.1 |
| hold_snm (mV) | ff_hot | 411.6 | 412.3 | 420.4 |
| read margin (mV) | tt | 251.3 | 272.4 | 285.3 |
| read margin (mV) | ss_cold | 268.1 | 261.8 | 285.7 |
| read margin (mV) | ff_hot | 220.0 | 249.3 | 258.7 |
| write_time (ns) | tt | 0.378 | 0.353 | 0.467 |
| write_time (ns) | ss_cold | 0.526 | 0.438 | 0.599 |
| write_time (ns) | ff_hot | 0.306 | 0.313 | 0.399 |
| hold_leakage (nA) | tt | 0.699 | 0.728 | 0.728 |
| read_access at 250 fF (ns) | tt | 27.33 | 28.49 | 28.80 |
| read_access at 250 fF (ns) | ff_hot | 18.42 | 18.83 | 19.07 |

The hold SNM predictions lie within 2.0% of the schematic at all seven corners, and no corner is a miss. The read margin is the closest approach of Q to the trip point of inverter 1 during a read into 50 fF (read_disturb.margin_mv). Its worst value is at sf_cold, the corner that binds the sizing: 127.6 mV on the hand model and 88.7 mV on the schematic. The hand write time leaves out the wiring of the layout, which adds 0.09 to 0.16 ns after extraction. At ss_cold both the schematic and the extracted cell lose the stored 1 in a read into 250 fF, so the access bench gives no figure there. The extracted read margins were read from the read_disturb logs of the same signoff run.

## 4. Benches

Each bench is a plain ngspice deck under benches/ that instantiates the cell by name and is fed from {vdd}. signoff supplies the models, the corner and the cell netlists, and runs every bench on the extracted netlist. Transients start the cell by a write, never by .ic with uic. The benches are listed in the following table.

| Bench | Stimulus | Figure |
|---|---|---|
| hold | hold state, Q forced and QB read, then QB forced and Q read | snm_mv, the smaller lobe of the butterfly |
| read | as hold with R asserted, Data_Out at vdd and then at 0 V | snm_mv, the smallest lobe of both butterflies |
| read_disturb | a 1 written and read 16 times with Data_Out reset to 0 V before each 10 ns read into 50 fF, then a 0 with Data_Out reset to vdd; a DC sweep then gives the trip point of inverter 1 | flips (Q sampled 1.5 ns after each read), q1_min_mv, q0_max_mv, trip_mv and margin_mv, the closest approach of Q to the trip point |
| write | writes of 1 over 0 and 0 over 1 with W asserted for exactly 1.0 ns at 50% and 100 ps edges, each bit checked 5 ns after W falls; then each write again with R asserted 0.5 ns after W falls and Data_Out at the old value | t90_write1_ns, t90_write0_ns, t90_ns (the worse edge, printed only if both bits held) and read_after_write_flips |
| write_trip | DC sweep of Data_In with W asserted | trip_mv, where X rises through Data_In |
| leakage | a 1 and then a 0 held with Data_In and Data_Out at each pair of rails, 25 ns each | ileak_na, the worst sum of the currents of every source at vdd, printed only if the bit held |
| retention | the hold butterfly at every supply from vdd down to 20 mV in 10 mV steps | drv_mv, the lowest supply with two lobes, bracketed by the first with one; an error if the sweep never collapses or never shows two lobes |
| access | a 1 read with Data_Out released from 0 V, then a 0 from vdd, load {cload} | t50_ns, R at 50% to Data_Out at 50%, worse edge, printed only if both reads cross inside their 400 ns window and the bit held |
| peer_read | sram6t with WL asserted and both bit lines at vdd, forced as in hold | snm_mv |

The minimum gap from W falling to R rising is 0.5 ns, both at 50%. The write bench checks it at every corner, and the row read_after_write of the project's own configuration holds it to no lost bit.

The SNM is computed by alybitsizer.snm, the bench's post script, from the two curves that the deck writes. A butterfly with no lobe beside its metastable point is a measured SNM of zero, flagged monostable, and a curve that does not span the sweep or a file that does not parse is an error.

The figures below came from `signoff run signoff/sram10t.toml` on the committed sizes, after extraction with R and C, at tt, ss_cold and ff_hot. The binding rows are given in the following table.

| Row | Worst figure and corner | Other corners | Limit |
|---|---|---|---|
| hold_snm | 420.4 mV at ff_hot | 476.9 mV tt, 526.1 mV ss_cold | at least 250 mV |
| hold_snm_mc_mean | 346.8 mV, mean of 40 samples at tt and 0.9 V | | at least 80 mV |
| hold_snm_mc_4sigma (goal) | 313.5 mV (sigma 8.3 mV) | | at least 80 mV |
| read_no_flip | 0 flips at every corner | | at most 0 |
| write_time | 0.599 ns at ss_cold | 0.467 ns tt, 0.399 ns ff_hot | at most 1.0 ns |
| hold_leakage | 0.728 nA at tt | | at most 1.0 nA |
| cell_area | 22.31 um2 (5.55 by 4.02 um) | | at most 30 um2 |
| pattern_errors | not measured, the 8x8 tile is not built yet | | at most 0 |

The project's own rows, for the cases of the second review, are given in the following table.

| Row | Figure | Limit |
|---|---|---|
| read_after_write | 0 bits lost at every corner, R asserted 0.5 ns after W falls | at most 0 |
| read_no_flip_mc | 0 flips in each of 40 samples at ff_hot | at most 0 |
| read_margin_mc_mean | 258.2 mV, sigma 9.5 mV, at ff_hot (least margin of the CI corners: 285.3 mV tt, 285.7 mV ss_cold, 258.7 mV ff_hot) | at least 0 |
| read_margin_mc_4sigma (goal) | 220.1 mV | at least 0 |
| write_time_mc | worst 0.653 ns of 40 samples at ss_cold | at most 1.0 ns |

The stretch rows gate nothing and are given in the following table.

| Row | Figure | Target |
|---|---|---|
| read_access | 250 fF: 28.8 ns tt, 19.1 ns ff_hot. 500 fF: 57.2 ns tt, 37.9 ns ff_hot. 750 fF: 56.7 ns ff_hot | Table I of the reference paper |
| cell_area_dense | 22.31 um2, missed | at most 20 um2 |
| hold_leakage_hot | 140.2 nA at ff_hot, missed | at most 1 nA |
| read_snm | 0 mV at every corner | none |
| peer_read_snm | 212.3 mV at ff_hot, 222.2 mV tt, 231.4 mV ss_cold | none |
| write_trip | 591.4 mV ss_cold, 621.8 mV tt, 635.3 mV ff_hot | none |
| retention_voltage | 210 mV tt, 260 mV ss_cold, 330 mV ff_hot | none |

Two stretch figures describe limits of the cell. A read of a stored 1 into a large load loses the bit: at ss_cold from 250 fF, at tt from 750 fF and at ff_hot at 1000 fF, so the access bench gives no figure there. Data_Out holds Q low for longer than the hold path can stand. The read butterfly with Data_Out held at a rail has one lobe at every corner, because TR then wins against the hold path in DC. The cell holds its bit in a read only because the 50 fF line charges to Q first, which is what read_no_flip and the read margin rows measure.

`make full` (`signoff run signoff/sram10t_full.toml`, about 3 minutes of benches on 8 cores) met every binding row but pattern_errors at all seven corners. Its worst figures were a hold SNM of 398.6 mV at fs_hot, no flip in any read, a write of 0.599 ns at ss_cold and a mean hold SNM of 346.7 mV with a sigma of 8.1 mV over 500 samples at tt and 0.9 V (mean less 4 sigma 314.3 mV). At sf_cold, where read stability is worst, no sample of 40 flipped, and Q kept a mean of 162.9 mV from the trip point with a sigma of 31.4 mV (mean less 4 sigma 37.3 mV).

## 5. Sign-off

The project needs the `signoff` command of the machine. It runs the kit's KLayout DRC deck and Magic's full rules, Magic's extraction with R and C, netgen's LVS with device sizes, the benches on the extracted netlists and the planted faults of tests/faults/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on signoff/pending with its reason, and such a commit is not signed off.

The specification is locked in signoff/sram10t.limits.toml and signoff/sram10t_full.limits.toml, which are copies of the shared lock and are never edited here.

## 6. Requirements

The machine must provide Python 3.11, xschem, ngspice, Magic, netgen, KLayout, `signoff` and the sky130A kit under $PDK_ROOT. The Python packages are installed into .venv from pyproject.toml.
