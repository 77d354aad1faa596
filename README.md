# alybitsizer

alybitsizer sizes transmission-gate SRAM bitcells on SKY130 at a supply of 1.2 V. Its first cell, sram10t, is the process-variation tolerant 10T cell of Singh, Mathew, Mohanty and Pradhan (section III). Two inverters hold the bit, a hold gate (TH) closes the loop in hold and read, a write gate (TW) drives Q from Data_In, and a read gate (TR) connects Q to Data_Out at full swing, so the cell needs no precharge and no sense amplifier. A logic-rule 6T cell, sram6t, is the reference peer.

## 1. Design

The ten devices are sized in design/sram10t.sizes.yaml, the one design source that every generator reads. The xschem schematic and symbol, the KLayout layout and the 8x8 tile are all built from it. The sized cell measures 4.78 by 4.20 um (20.08 um2).

The cell is read-stable into any load on Data_Out. With Data_Out held at either rail and R asserted, its read butterfly keeps two lobes at every corner and under mismatch, so a read cannot flip it however long the line takes to charge, and the load sets only the access time. The read nfet MNR is a long standard nfet (0.42/2.89 um), so the hold path of MP2 and TH wins against it, and the read of a 1 rests mainly on MPR, a standard pfet of 0.55/0.35 um. MNR is drawn along the VSS edge in a strip of its own, because n-diffusion must keep 0.34 um from the N-well of the upper half (difftap.9).

The cell ports are listed in the following table, in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| DIN | input | Data_In line of the column, vertical met2 |
| DOUT | output | Data_Out line, driven only while R is asserted, vertical met2 |
| W, WB | input | write select and its complement, horizontal met3 |
| R, RB | input | read select and its complement, horizontal met3 |
| VDD, VSS | supply | 1.2 V and ground, met1 rails on the top and bottom edges and met2 on the side edges |

The layout places MNR alone along the VSS edge, the other nfets in one row above it and the pfets in an N-well row, as described in "Floorplan of the 10T Cell", sections 1 to 3. The cell has its own p-tap and n-tap, so a lone cell is tied, and the cell is clean when mirrored about any edge. The p-tap ends 0.145 um inside the VSS and side edges, to which its psdm is drawn, so psdm encloses it by more than psd.5a (0.125 um) in a lone cell and at the edge of a tile, and every same-net shape that faces a mirrored copy is either shared or keeps at least 0.02 um over its spacing rule. The storage nodes carry the labels Q, QB and X for probing.

The cell misses the stretch row cell_area_dense (at most 20 um2) by 0.08 um2. Its width is set by the pfet row, two diffusion islands with the 0.27 um gap between them and 0.18 um of N-well at each side edge of a lone cell. Its height is the sum of the nfet row (0.43 um), the pfet row (0.70 um), MNR (0.42 um) and four bands that rules alone set: 0.545 um below MNR for its gate contact, 0.78 um between MNR and the nfet row, where the gate contacts of inverter 1, MNH and MNW must keep poly.2 from the long gate of MNR, 0.595 um between the rows and 0.73 um above the pfet row for the n-tap and the gate contacts of the top band.

The 8x8 tile, sram10t_8x8, holds 64 copies of the cell placed by mirroring alone. Even columns are mirrored about the vertical edge and odd rows about the horizontal edge, so neighbours share rails, supply strips and data lines, and every edge of the tile is a VSS edge of a cell. It measures 38.24 by 33.60 um (1284.9 um2, 20.08 um2 a bit). The array builder (alybitsizer.layout.array) takes the cell's ports and their roles from one table, and the xschem schematic and symbol of the tile (views/xschem/sram10t_8x8.sch and .sym) are typed out by `alybitsizer schematic` from the same table and netlisted by xschem. The LEF abstract (views/lef/sram10t_8x8.lef) is written from the layout, with each pin on its own metal and the rest of li1, met1, met2 and met3 covered by obstructions. The tile ports are listed in the following table, in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| DIN0 to DIN7, DOUT0 to DOUT7 | input, output | Data_In and Data_Out of each column, met2, pinned at their 0.3 um ends on the top and bottom edges |
| W0 to W7, WB0 to WB7 | input | write select of each row and its complement, met3, pinned at their 0.3 um ends on the left and right edges |
| R0 to R7, RB0 to RB7 | input | read select of each row and its complement, met3, pinned as W |
| VDD, VSS | supply | every met1 rail along the row edges and every met2 strip along the column edges |

In the CI run of section 6 the tile is clean in the kit's KLayout deck, in Magic's full rules and in the kit's density deck, matches its schematic in LVS (640 devices and 50 ports), carries 592.7 fF and 5234 resistors of wiring after Magic's extraction with R and C, and its LEF passes signoff's lef check. `signoff extract signoff/sram10t.toml sram10t_8x8`, which runs the match and Magic's RC extraction of the tile, took 6.2 s on one core. The tile holds every mirrored edge of the cell, so it replaced the 2x2 and 3x3 arrays of earlier runs.

The 6T peer has two cross-coupled inverters and two nfet access devices, sized in design/sram6t.sizes.yaml. Its schematic, symbol and layout are built from that file in the same way. It is drawn to the same rule table and seam margins as the 10T cell, with both inverters' gates running through the nfet and pfet rows, inverter 2 contacted above the pfet row and a met1 word line, in 3.18 by 2.84 um (9.03 um2), as described in "Floorplan of the 6T Peer Cell". Its ports are listed in the following table, in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | inout | bit line and its complement |
| WL | input | word line |
| VDD, VSS | supply | 1.2 V and ground |

## 2. Use

Two commands cover the daily work. Both create the virtual environment in .venv on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every view of the default design into build/ from the committed sizes files (schematics, netlists and layouts of sram10t, sram10t_8x8 and sram6t, the tile's LEF, the bench parameters of the spec file and the tile's pattern bench), prints the sizes and the prediction table |
| `make test` | runs the unit tests, then `signoff run signoff/sram10t.toml` whole, `alybitsizer verilog-check` on its three pattern runs, `alybitsizer liberty-check` and `signoff run signoff/sram10t_8x8.toml`, then prints signoff/pending |

`make tile-views` writes the tile's Liberty and Verilog views into build/ from the committed characterisation, and `make characterise-tile` characterises the extracted tile again and copies the new views over the committed ones (section 5). `make update-views` copies the schematics and symbols just built over the committed ones in views/xschem, the tile's LEF over views/lef and the pattern bench over benches/pattern.sp, after a change of sizes or generator. Only `make size` runs a sizing, and neither CI nor a fault's build calls it. Every command writes only into the folder that its `--out` names, and `alybitsizer layout` also into the folder of its `--lef` (build/lef when none is given), and `alybitsizer schematic` writes into build/xschem when none is given.

The spec file (specs/sram10t.yaml) drives what the tool simulates. Its Data_Out load (data_out_load_ff, 50 fF) reaches every bench that loads Data_Out (read_disturb and write) as the parameter dout_load, in `size`, in `predict` and in the signoff runs, which include build/benches/params.spice written from it by `alybitsizer params`. The locked row read_no_flip is specified at 50 fF, which the committed spec file keeps. Its monte_carlo count and seed set the tool's own mismatch runs, in which sample i takes seed (seed + i - 1), so a seed of 1 draws the same samples as signoff.

`make full` runs `signoff run signoff/sram10t_full.toml`, which adds the skewed corners sf and fs at -40 C and 85 C and the 500-sample mismatch rows. Its pattern runs of the tile set its length, about 30 minutes on 4 cores. A release needs SIGNOFF PASS from both `make test` and `make full` on the same layout.

No make goal runs the device stage. `alybitsizer characterise` sweeps ID of each of the four flavours at each of the seven corners into build/characterise/ (28 ngspice runs, one thread each, sharing the cores), and `alybitsizer fit` fits one alpha-power model per flavour and corner into design/fits.json and writes its errors into doc/fits.md. On 8 cores the sweeps took 17 s and the fits about 23 s in the run that made the committed fits. Their medians are at most 4.5%, but 18 of the 28 fits miss the stated worst error of 20% in places, which stand on signoff/pending. The grid ends at L = 1.4 um and the sizer searches L up to 3.0 um, because a read-stable cell wants a long read nfet. Sweeps at L = 2.0 and 3.0 um, run once to judge this, put the committed nfet_01v8 fits within 11% of the on-current there at every corner, and tests/test_characterise.py holds them within 15% at 2.5 and 3.0 um. A refit on a grid extended to 3.0 um made the short devices worse (24 of 28 fits missed), so the committed fits keep the grid.

`alybitsizer size --cell sram6t` sizes the peer. It searches the hand model of alybitsizer.peer for the least gate area that meets the peer's criteria at all seven corners, with the cell kept symmetric. The six smallest candidates that meet them are run with the peer_read bench on the schematic netlist at every corner, and the smallest whose read SNM holds there is written together with its worst figures. The default count is 2000 candidates. The committed run stopped at 1422, when five generations of the evolution gave no new candidate, and took 58 s on 8 cores. All six devices stay at 0.42/0.35 um, as in the first sizing. `make size` runs both sizings and then `make update-views`.

## 3. Sizing and Prediction

`make size` runs `alybitsizer size`, which sizes the cell in two stages and rewrites design/sram10t.sizes.yaml and the committed views. Neither stage is given a start candidate. The first stage scores 8000 candidates of flavour, W and L on the hand model (alybitsizer.model) at the seven corners of both locked files, with a margin on each row. It draws a quarter of them at random, with small devices drawn more often, and evolves the best 40 by differential evolution on the snapped grid for the rest. A candidate whose layout plan is over the cell_area row is scored on its area alone, without the hand model, and is not counted. The second stage refines the 8 best by differential evolution (scipy, seed 1, 24 candidates at most, of which repeats are run once) with ngspice runs, on the schematic netlist, of every bench that a binding row of signoff/sram10t.toml names, at the corners where the row holds. Benches that feed only stretch rows are not run, and a mismatch row is judged on one nominal run at its corner. The objective is the cell area of the layout generator's own plan, with the total gate area breaking ties. The chosen candidate is then run on the schematic netlist for every mismatch row, with the spec file's count and seed, and the sizes file's header records those figures. `alybitsizer size --cell sram6t` sizes the peer on its own criteria (see alybitsizer.peer).

The run that made the committed sizes, on the floorplan of "Floorplan of the 10T Cell", scored 8000 hand candidates and ran 24 candidates in ngspice, with 720 ngspice runs, in 1272 s on 8 cores, and every one of the 8 candidates of its first generation met every limit, margins aside. Its mismatch runs of the chosen candidate took another 111 s, and the whole of `make size`, with the black box and the peer, 2033 s. doc/sizing.md compares it with a plain black-box search of the same count and seed, also without a start candidate, which took 583 s and 720 ngspice runs without reaching a candidate that met every row. A second pair of searches with seed 2 on the first floorplan (`alybitsizer size --seed 2 --compare doc/sizing_seed2.md --out build/size_seed2/sram10t.sizes.yaml`) gave the same picture in doc/sizing_seed2.md: the hand-first search met the limits after 90 ngspice runs and ended at 28.43 um2 in 1258 s, and the black box reached no candidate that met every row in 720 runs (513 s). The seed-2 sizes differ from the committed ones (MPR a low-threshold pfet of 0.42/0.94 um) and were neither committed nor signed off.

The margins that the two stages hold are given in the following table. The hand stage holds wider margins where the hand model is known to read optimistic, so that its best candidates still clear the margins of the second stage.

| Row | Second stage, ngspice | Margin | First stage, hand model | Margin |
|---|---|---|---|---|
| hold_snm | hold.snm_mv | 25 mV | hold SNM | 25 mV |
| hold_snm_mc_mean, hold_snm_mc500_mean | hold.snm_mv at 0.9 V and tt | 40 mV | hold SNM at 0.9 V | 40 mV |
| read_no_flip | read_disturb.flips and margin_mv | no flip, 80 mV | lowest Q of a 1 (highest of a 0) in a read into the spec file's load, against the trip point | 130 mV |
| read_no_flip_mc, read_margin_mc_mean | read_disturb at the row's corner | no flip, 80 mV | as read_no_flip | |
| read_snm_any_load | read.snm_mv, smallest of the four lobes | 80 mV | read SNM of both butterflies | 100 mV |
| read_snm_mc_mean | read.snm_mv at the row's corner | 80 mV | as read_snm_any_load | 100 mV |
| write_time, write_time_mc | write.t90_ns, printed only if both bits settled | 0.35 ns | t90 of the worse edge | 0.35 ns |
| write_time | | | settling of Q, QB and X before TH closes | 0.2 ns inside the 1.0 ns of W |
| read_after_write | write.read_after_write_flips | no lost bit | | |
| hold_leakage, and any other binding row of leakage.ileak_na | leakage.ileak_na at the row's corners (tt for hold_leakage) | 0.2 nA | sum of off currents at the row's corners | 0.3 nA |
| cell_area | layout plan | none | layout plan | none |

A butterfly with one lobe has a read SNM of zero whatever the sizes, so where the hand model finds one, the first stage follows the DC divider of Q against the trip point of inverter 1 instead, which is negative past it. The schematic leaves out the wiring of the layout, so the write and read SNM margins leave room for it and for the spread under mismatch. An earlier sizing with the same command, holding 0.2 ns on the write and 70 mV on the read SNM, gave a 28.08 um2 cell whose extracted write took 0.843 ns at ss_cold (0.949 ns in the worst of 40 samples) and whose read SNM at sf_cold kept only 9.3 mV of mean less 4 sigma, so the margins were widened and the cell sized again.

When no candidate of the hand stage meets every row, the sizer stops with an error that names the unmet rows of the best candidate and the rows that conflict with them. For each unmet row it gives the count of candidates that meet it, and the other rows that those candidates miss, with the best hand figure of each.

The stretch row hold_leakage_hot (at most 1 nA at ff_hot) gives such an error once it is made binding. `alybitsizer study-leakage --sizes FILE --out FILE.md` runs the hand stage with that row binding, which ends in that error, and then runs three attempts derived from the sizes file on the schematic netlist in ngspice. The attempts put the standard pfet in MP1, MP2 and MPW, which each see the full supply in some hold state, first at the given W and L and then widened to 1.2 and 1.7 um. The section that it writes gives the leakage at ff_hot and tt, the worst write of each edge, the flips of read_no_flip at every corner, the worst hold SNM and the cell area of the layout plan for each attempt. `size --compare` appends the same section, for the sizes just written, to its comparison document as section 2, and `study-leakage --section N` appends it to an existing document. The attempts' sizes files are written beside the document. Section 2 of doc/sizing.md was appended so to the comparison of the committed run, in 971 s on 8 cores, of which the hand stage took 900 s (6820 candidates, when five generations gave no new one) and the 92 ngspice runs 71 s. With standard pfets the attempts leak 0.054 nA at ff_hot, but a write of a 1 takes 2.1 to 4.3 ns at the cold corners, and every candidate of the hand stage that meets read_snm_any_load, read_snm_mc_mean or write_time misses hold_leakage_hot, so the row is out of reach with the binding rows.

`alybitsizer predict` (also part of `make`) prints each hand figure beside the same figure from the project's own bench deck run on the schematic, with the spec file's bench parameters, and beside the extracted figure of the last signoff run (build/signoff/sram10t/spec/values.csv), with the percent difference. A hold SNM prediction more than 15% from ngspice is printed as a miss. `alybitsizer predict --sizes design/sram6t.sizes.yaml` prints the peer's read SNM beside its peer_read bench and its other hand figures alone. The table below came from `alybitsizer predict` on the committed sizes after `signoff run signoff/sram10t.toml`, except the extracted read margins, which predict does not read and which come from the nominal read_disturb runs of that signoff run.

| Row | Corner | Hand | Schematic | Extracted |
|---|---|---:|---:|---:|
| hold_snm (mV) | tt | 464.2 | 463.1 | 469.7 |
| hold_snm (mV) | ss_cold | 511.8 | 513.8 | 518.7 |
| hold_snm (mV) | ff_hot | 407.3 | 406.5 | 414.5 |
| read_snm (mV) | tt | 263.7 | 269.7 | 272.7 |
| read_snm (mV) | ss_cold | 220.6 | 219.0 | 220.2 |
| read_snm (mV) | ff_hot | 227.3 | 229.2 | 236.0 |
| read_snm (mV) | sf_cold | 118.9 | 99.0 | 101.1 |
| read margin (mV) | tt | 414.9 | 366.0 | 384.5 |
| read margin (mV) | ss_cold | 462.5 | 357.5 | 373.8 |
| read margin (mV) | ff_hot | 366.6 | 362.0 | 382.6 |
| write_time (ns) | tt | 0.367 | 0.347 | 0.447 |
| write_time (ns) | ss_cold | 0.507 | 0.437 | 0.576 |
| write_time (ns) | ff_hot | 0.298 | 0.308 | 0.383 |
| hold_leakage (nA) | tt | 0.694 | 0.680 | 0.680 |
| read_access at 250 fF (ns) | tt | 37.65 | 40.34 | 40.38 |
| read_access at 250 fF (ns) | ss_cold | 69.51 | 81.98 | 82.17 |
| read_access at 250 fF (ns) | ff_hot | 25.20 | 26.09 | 26.10 |

The hold SNM predictions lie within 1.3% of the schematic at all seven corners, and no corner is a miss. The hand read SNM lies within 2.8% of the schematic at six corners and reads 19.9 mV (20.1%) high at sf_cold, the corner that binds it, which the wider margin of the first stage covers. The read margin is the closest approach of Q to the trip point of inverter 1 during a read into 50 fF (read_disturb.margin_mv), and its least value on the schematic is 256.1 mV at sf_hot. The hand model leaves out the charge that R's rising edge couples into Q through MNR (alybitsizer:model:read_kick) and reads the margin 13% to 54% high at tt, ss_cold, sf_cold and sf_hot, and within 7% at the other corners, so the second stage judges the read on the read_disturb bench alone. The hand write time leaves out the wiring of the layout, which adds 0.08 to 0.14 ns after extraction. The extracted read SNM at sf_cold comes from `make full`, and the extracted read margins were read from the read_disturb logs of the signoff run.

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
| pattern | sram10t_8x8: the checkerboard, its inverse and four passes of a walking diagonal of ones in zeros and of zeros in ones (ten patterns), each writing the eight rows and reading them back, in one transient of 12.2 us with no reset; W asserted for 1.0 ns at 50%, the first read of each walking pattern 0.5 ns after the write of its row, reads of 150 ns, Data_Out on dout_load and never reset | errors (bits outside 10% or 90% of vdd or of the wrong value at the end of their read), bits_read (bits sampled at their time with their own R alone asserted) and settle_ns (the slowest read, from R at 50% to Data_Out entering the band of its bit) |

The minimum gap from W falling to R rising is 0.5 ns, both at 50%. The write bench checks it at every corner, and the row read_after_write of the project's own configuration holds it to no lost bit.

The pattern bench is typed out by `alybitsizer pattern` (alybitsizer.pattern), which also plans the patterns and checks the plan. `make` writes it into build/benches, where signoff runs it, and the committed copy benches/pattern.sp is held to it by signoff's rebuilt check. A pattern writes all eight rows before it reads them, so only its first read follows a write at the least gap. Each walking pattern therefore writes last the row that it reads first, and eight walking patterns give every row such a read. The diagonal of ones visits shifts 0 to 3 and the diagonal of zeros shifts 4 to 7, so every pair of columns of the same parity differs in some row of some pattern, and the checkerboards cover the pairs of opposite parity. A checkerboard shifted by one column is its inverse, so the checkerboards run once. Each bit is sampled where R starts to fall and is counted as read only if a time point lies within 1 ps of its sample time, its own R is above 90% of vdd and the other R lines together are below 10% of vdd. The project's row pattern_bits_read holds the count to the plan's 640 bits.

The drivers are behavioural sources whose edges are tanh steps of 0.1 ns from 10% to 90%, with a PWL marker that puts a breakpoint at the start of each write cycle, at the 50% points of every W edge and of every R rise, and at every sample. Between breakpoints the time step follows the circuit, up to 20 ns in the long reads. KLU is selected in the deck, because it factored the extracted tile about three times faster than ngspice's default solver. The reads last 150 ns, twice the slowest read of the seven corners (74.3 ns at sf_cold), and the project's row pattern_read_settle holds the slowest read to at most 100 ns. The pattern run of one corner took 1244 to 1269 s on one thread in the run below, with every core of the machine busy.

The figures of the pattern run at each corner, from `make full` of 2026-12-27, are given in the following table. `signoff run signoff/sram10t.toml` of the same day gave the same figures at tt, ss_cold and ff_hot.

| Corner | errors | bits_read | settle_ns (ns) | Run time (s) |
|---|---:|---:|---:|---:|
| tt | 0 | 640 | 26.1 | 1244 |
| ss_cold | 0 | 640 | 53.3 | 1257 |
| ff_hot | 0 | 640 | 18.5 | 1247 |
| sf_cold | 0 | 640 | 74.3 | 1263 |
| sf_hot | 0 | 640 | 27.0 | 1250 |
| fs_cold | 0 | 640 | 28.5 | 1269 |
| fs_hot | 0 | 640 | 23.1 | 1257 |

The SNM is computed by alybitsizer.snm, the bench's post script, from the two curves that the deck writes. A butterfly with no lobe beside its metastable point is a measured SNM of zero, flagged monostable, and a curve that does not span the sweep or a file that does not parse is an error.

The figures below came from `signoff run signoff/sram10t.toml` on the committed sizes, after extraction with R and C, at tt, ss_cold and ff_hot. The binding rows are given in the following table.

| Row | Worst figure and corner | Other corners | Limit |
|---|---|---|---|
| hold_snm | 414.5 mV at ff_hot | 469.7 mV tt, 518.7 mV ss_cold | at least 250 mV |
| hold_snm_mc_mean | 345.7 mV, mean of 40 samples at tt and 0.9 V | | at least 80 mV |
| hold_snm_mc_4sigma (goal) | 305.9 mV (sigma 10.0 mV) | | at least 80 mV |
| read_no_flip | 0 flips at every corner, every read complete | | at most 0 |
| write_time | 0.576 ns at ss_cold | 0.447 ns tt, 0.383 ns ff_hot | at most 1.0 ns |
| hold_leakage | 0.680 nA at tt | | at most 1.0 nA |
| cell_area | 20.08 um2 (4.78 by 4.20 um) | | at most 30 um2 |
| pattern_errors | 0 of 640 bits at every corner | | at most 0 |

The project's own rows are given in the following table.

| Row | Figure | Limit |
|---|---|---|
| read_after_write | 0 bits lost at every corner, R asserted 0.5 ns after W falls | at most 0 |
| read_no_flip_mc | 0 flips in each of 40 samples at ss_cold | at most 0 |
| read_margin_mc_mean | 376.9 mV, sigma 11.7 mV, at ss_cold (least margin of the CI corners: 384.5 mV tt, 373.8 mV ss_cold, 382.6 mV ff_hot) | at least 0 |
| read_margin_mc_4sigma (goal) | 329.9 mV | at least 0 |
| write_time_mc | worst 0.637 ns of 40 samples at ss_cold | at most 1.0 ns |
| read_snm_any_load | 220.2 mV at ss_cold (272.7 mV tt, 236.0 mV ff_hot) | at least 1 mV |
| read_snm_mc_mean | 218.3 mV, sigma 11.7 mV, 40 samples at ss_cold | at least 1 mV |
| read_snm_mc_4sigma (goal) | 171.5 mV | at least 0 |
| pattern_bits_read | 640 at every corner | exactly 640 |
| pattern_read_settle | 53.3 ns at ss_cold (26.1 ns tt, 18.5 ns ff_hot) | at most 100 ns |

The stretch rows gate nothing and are given in the following table.

| Row | Figure | Target |
|---|---|---|
| read_access | in the table below | Table I of the reference paper |
| cell_area_dense | 20.08 um2, missed by 0.08 um2 | at most 20 um2 |
| hold_leakage_hot | 136.3 nA at ff_hot, missed, out of reach with the binding rows (Sizing Comparison, section 2) | at most 1 nA |
| read_snm | as read_snm_any_load | none |
| peer_read_snm | 212.1 mV at ff_hot, 222.0 mV tt, 231.2 mV ss_cold | none |
| write_trip | 573.5 mV ss_cold, 604.6 mV tt, 619.7 mV ff_hot | none |
| retention_voltage | 220 mV tt, 260 mV ss_cold, 320 mV ff_hot | none |

The cell keeps its bit in a read into every load of the reference paper's sweep at every corner, so the access bench gives a figure at each point. The read access times (t50 from R to Data_Out, worse edge) are given in the following table, from the same run for the CI corners and from `make full` for sf_cold, the slowest corner. A read grows linearly with the load, because the read current through MPR and MNR sets it. The reference paper's figures (1.43 to 6.19 ns at 90 nm) are not a target at 1.2 V on SKY130 with a read nfet sized for stability.

| Load (fF) | tt (ns) | ss_cold (ns) | ff_hot (ns) | sf_cold (ns) |
|---:|---:|---:|---:|---:|
| 250 | 40.4 | 82.2 | 26.1 | 97.0 |
| 500 | 80.2 | 162.7 | 51.9 | 191.9 |
| 750 | 119.9 | 243.3 | 77.7 | 286.9 |
| 1000 | 159.7 | 323.8 | 103.6 | 381.8 |

`make full` (`signoff run signoff/sram10t_full.toml` of 2026-12-27, run alone on 8 cores, its spec check 1290 s) ended in SIGNOFF PASS, with every binding row and every project row met at all seven corners. Its worst figures were a hold SNM of 395.1 mV at fs_hot, no flip in any read, a write of 0.576 ns at ss_cold, no read error of the tile's pattern test and a mean hold SNM of 345.0 mV with a sigma of 9.1 mV over 500 samples at tt and 0.9 V (mean less 4 sigma 308.6 mV). Q comes closest to the trip point of inverter 1 at sf_hot (277.1 mV, against 294.8 mV at sf_cold), and there no sample of 40 flipped and Q kept a mean of 279.8 mV from the trip point with a sigma of 10.9 mV. At sf_cold, where the read SNM is least, it had a mean of 100.2 mV with a sigma of 17.7 mV over 40 samples (mean less 4 sigma 29.3 mV). The read SNM of the 10T cell beside that of the 6T peer, both after extraction, is given in the following table for each corner.

| Corner | sram10t read SNM (mV) | sram6t read SNM (mV) |
|---|---:|---:|
| tt | 272.7 | 222.0 |
| ss_cold | 220.2 | 231.2 |
| ff_hot | 236.0 | 212.1 |
| sf_cold | 101.1 | 157.5 |
| sf_hot | 252.6 | 163.0 |
| fs_cold | 262.9 | 268.6 |
| fs_hot | 179.0 | 279.3 |

The 10T read SNM is the smallest lobe of two butterflies, one with Data_Out held at each rail, while the 6T figure is the usual read butterfly with both bit lines at vdd. The 10T cell is weakest at sf_cold, where the kit's slow pfets weaken the hold path of MP2 and TH against the read nfet.

## 5. Views of the Tile

The tile has a behavioural Verilog model and Liberty views at the three CI corners, both written by the tool from design/sram10t_8x8.timing.yaml. That file holds the figures of ngspice runs on the extracted tile, the very netlist that the models configuration simulates (build/extracted/sram10t_8x8.spice, which `make extracted` writes with `signoff extract signoff/sram10t.toml sram10t_8x8`). `make characterise-tile` rewrites it and the committed views, and runs outside CI. Its last run made 69 ngspice runs over the three corners in 4364 s of wall time with 6 jobs, on 8 cores shared with signoff runs and the unit tests, and the file's header holds the netlist's digest and the runs' summed time (25584 s). `make tile-views` writes both views into build/ from the committed file, and the models configuration holds the committed copies in views/liberty and views/verilog equal to them.

The tile is operated as given in the following table. A row line and its complement must switch together.

| State | W, WB | R, RB | DIN | DOUT |
|---|---|---|---|---|
| hold | 0, 1 | 0, 1 | any | floats at the level it last held |
| write | 1, 0 for exactly 1.0 ns at 50% | 0, 1 | the word, set up before W falls | floats |
| read | 0, 1 | 1, 0 from no sooner than 0.5 ns after W of the same row falls | any | the row's word, after the read delay at its load |

The 1.0 ns write pulse and the 0.5 ns gap are the operating contract of the tile, and the pattern test of section 4 runs the tile at exactly these values. They are not Liberty constraints, because signoff's arcs check requires the tile to fail 30% short of a published constraint and the tile meets both with room to spare. The characterised minima at each corner are given in the following table. Setup and hold are of DIN against W falling, and each is given for the edge of DIN that it constrains, as in Liberty, so the hold of a rising DIN applies after a 0 is written. A negative hold lets DIN change before W falls. A width or constraint is the least value at which every one of the 64 cells writes both values. The gap is the time from W falling to R rising on the same row, with Data_Out at the old value and 50 fF on it.

| Corner | Setup, DIN rising / falling (ns) | Hold, DIN rising / falling (ns) | W pulse (ns) | Gap that loses a bit |
|---|---:|---:|---:|---|
| tt | 0.267 / 0.239 | -0.258 / -0.230 | 0.308 | none from 0.5 ns down to -1.0 ns |
| ss_cold | 0.357 / 0.296 | -0.324 / -0.280 | 0.408 | none from 0.5 ns down to -1.0 ns |
| ff_hot | 0.226 / 0.196 | -0.221 / -0.190 | 0.265 | none from 0.5 ns down to -1.0 ns |

Every input edge of the characterisation was a straight ramp of 0.1 ns, 0 to 100%. The constraints and the least width were characterised with these edges. With sky130_fd_sc_hd__inv_16 on W and inv_8 on DIN at 1.2 V, the setup of a rising DIN and the least W width were seen to fail.

A read never disturbs the cell (section 4), so no R pulse width is published, and a read must last the read delay at its load. Data_Out floats between reads, and when R falls at the end of a read of a 0 the channel charge of MNR leaves the line below ground (-0.15 V into 5 fF at tt, -0.01 V into 250 fF), so the next read of a 1 starts from there. The read delay from R at 50% to Data_Out at 50% is therefore characterised on a word whose neighbouring columns differ, read just after a read of the inverse word on another row, and the slowest column is published. It grows linearly with the load, as given in the following table of the Liberty views. The tables hold eight loads from 5 to 250 fF. The read of a 1 binds at every corner, because it rests on MPR, a standard pfet. At sf_cold, which the Liberty views do not cover, the access bench of `make full` reads 1.18 times slower than at ss_cold (97.0 against 82.2 ns into 250 fF).

| Load (fF) | tt rise / fall (ns) | ss_cold rise / fall (ns) | ff_hot rise / fall (ns) |
|---:|---:|---:|---:|
| 5 | 4.27 / 2.79 | 8.67 / 3.20 | 2.74 / 2.32 |
| 50 | 11.43 / 8.05 | 23.18 / 9.19 | 7.38 / 6.68 |
| 250 | 43.24 / 31.35 | 87.62 / 35.71 | 28.00 / 26.08 |

Each Liberty view (views/liberty/sram10t_8x8_CORNER.lib) holds the read arc of every R to every DOUT as a three-state enable with delay and transition tables against the load, the setup and hold of every DIN against every W falling, min_pulse_width_high on every W, the capacitance of every input (charge over swing, W with WB and R with RB ramped together, every cell holding 0: DIN 13.8 fF, W 32.6 fF, WB 35.8 fF, R 57.0 fF and RB 15.5 fF at tt) and the leakage with every cell holding 0 (41.7 nW at tt, 0.72 nW at ss_cold and 7.58 uW at ff_hot). Its area is the LEF's.

The Verilog model (views/verilog/sram10t_8x8.v) is written by `alybitsizer verilog --data design/sram10t_8x8.timing.yaml` from a template. Its ports are the tile's without the supplies, and its memory starts at 0. It gives X on a row's bits when W and WB are not complements or when the row is written with its R asserted, and X on DOUT when R and RB are not complements, when two rows are read at once, when the row read is being written, or when R rises sooner than 0.5 ns after W of the same row falls. Its specify block holds the tt read delays into 50 fF and the larger edge's setup, hold and width at tt. `alybitsizer verilog-check LOG ...` drives the model with the pattern bench's own schedule in iverilog and compares its 640 samples with the ones that each pattern run printed, bit by bit. On the pattern runs of `make full` of 2026-12-26 all 4480 bits of the seven corners agreed, and make test runs it on the three CI corners.

The models configuration (signoff/sram10t_8x8.toml) lets signoff judge the views against the extracted tile. OpenSTA and Yosys read all three Liberty files, and the pins, conditions and tables agree with the Verilog and the layout. signoff's logic and arcs checks and the liberty check's run item cannot start on the tile, because signoff finds no input vector that meets the tile's legal inputs, the sixteen complementary pairs, and they stand on signoff/pending with what was seen. `alybitsizer liberty-check`, run by `make test`, stands in for them. At each corner it simulates again one arc of each kind on the extracted tile, at cells that the characterisation did not time, and compares it with the Liberty. Its read is of the same kind of word on row 5 just after a read of the inverse word on row 4, in one run with every column at 5 fF and in another with four columns at 50 fF (both table points) and four at 75 fF (between points). Only columns whose neighbours carry their own load are judged, and the delay and transition of the slowest of each edge at each load must agree within 5% or 2 ps. Setup, hold and W width must each work at the published value of the DIN edge that they constrain and fail 30% short of it, and each pin's capacitance and the leakage must agree within a factor of 1.35. An item that fails is printed as a miss, and fails nothing, only while a row alybitsizer:liberty_check:CORNER/ITEM of signoff/pending lists it, and a row under which nothing fails is an error. In its run of 2026-12-26 on the committed views (12 runs of the tile, 1415 s of one core, side by side on 6 cores) all 84 items agreed. The read delays and transitions came within 0.2%, every constraint wrote at its value and failed 30% short of it, and the capacitance of R, taken on row 4, came out 3% to 4% above the Liberty's from row 0.

## 6. Sign-off

The project needs the `signoff` command of the machine. It runs the kit's KLayout DRC deck and Magic's full rules, Magic's extraction with R and C, netgen's LVS with device sizes, the benches on the extracted netlists and the planted faults of tests/faults/. Its drc check passes a tap whose psdm ends at the tap's edge, so tests/test_implants.py measures the enclosure of every diffusion and tap by its implant (psd.5a and nsd.5a, 0.125 um) in both cells and the tile, and the fault tap_at_seam, which draws the p-taps to the cell edges, must fail that test. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on signoff/pending with its reason, and such a commit is not signed off.

The specification is locked in signoff/sram10t.limits.toml and signoff/sram10t_full.limits.toml, which are copies of the shared lock and are never edited here.

CI (.ci/run) builds everything from a clean clone and runs `make test`. In its run of 2026-12-26 on two cores (taskset on two cores of the 8-core machine, whose other cores ran only short jobs) it took 2783 s. The unit tests took 285 s, signoff's spec check of signoff/sram10t.toml 1363 s, of which the three pattern runs of the tile take most, the Verilog comparison a few seconds, the Liberty check 734 s and signoff run signoff/sram10t_8x8.toml 353 s, 349 s of it in its faults. signoff/sram10t.toml ended in SIGNOFF OPEN with only the fault write_gate_long open, and signoff/sram10t_8x8.toml in SIGNOFF OPEN with logic, arcs, the liberty check's run item and the fault against arcs open on 'tool:' rows, as signoff/pending lists. The Verilog model agreed with all 1920 bits of the three pattern runs, and the Liberty check found 84 of 84 items in agreement.

The faults column_swap and pattern_expected target pattern_errors and run only with `signoff run --release`. signoff reruns a fault's row on one thread, corner after corner, so each of them costs three pattern runs of the tile (about 40 minutes of one core), and with them CI could not end within 60 minutes on two cores. This stands on signoff/pending as alybitsizer:ci:pattern_faults. In `signoff run --release signoff/sram10t.toml` (3086 s on 7 cores) both were caught by pattern_errors at every CI corner, column_swap with 4 errors and pattern_expected with 64, and that run ended in SIGNOFF FAIL only because write_gate_long, which the design survives, may not stand at a release.

## 7. Requirements

The machine must provide Python 3.11, xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog (iverilog and vvp), OpenSTA (sta), `signoff` and the sky130A kit under $PDK_ROOT. The Python packages, matplotlib for the datasheet's plots among them, are installed into .venv from pyproject.toml.
