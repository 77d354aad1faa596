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

The 6T peer has two cross-coupled inverters and two nfet access devices, sized in design/sram6t.sizes.yaml. Its schematic and symbol are built from that file in the same way, and it has no layout yet. Its ports are listed in the following table, in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | inout | bit line and its complement |
| WL | input | word line |
| VDD, VSS | supply | 1.2 V and ground |

## 2. Use

Two commands cover the daily work. Both create the virtual environment in .venv on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every view of the default design into build/ from the committed sizes files (schematics and netlists of sram10t and sram6t, layouts of the cell and of its 2x2 and 3x3 arrays), prints the sizes and the prediction table |
| `make test` | runs the unit tests, then `signoff run signoff/sram10t.toml` whole, then prints signoff/pending |

`make update-views` copies the schematics and symbols just built over the committed ones in views/xschem after a change of sizes or generator. Only `make size` runs a sizing, and neither CI nor a fault's build calls it.

`make full` runs `signoff run signoff/sram10t_full.toml`, which adds the skewed corners sf and fs at -40 C and 85 C and the 500-sample mismatch rows, in about a minute on 8 cores. A release needs SIGNOFF PASS from both `make test` and `make full` on the same commit, so the full run keeps a row on signoff/pending until it has passed on the current layout.

The tool's device stage is run by hand, not by make. `alybitsizer characterise` sweeps ID of each of the four flavours at each of the seven corners into build/characterise/ (28 ngspice runs, one thread each, sharing the cores), and `alybitsizer fit` fits one alpha-power model per flavour and corner into design/fits.json and writes its errors into doc/fits.md. On 8 cores the sweeps took 17 s and the fits about 23 s in the run that made the committed fits. Their medians are at most 4.5%, but 18 of the 28 fits miss the stated worst error of 20% in places, which stand on signoff/pending.

`alybitsizer size --cell sram6t` sizes the peer, also by hand. It searches the hand model of alybitsizer.peer for the least gate area that meets the peer's criteria at all seven corners, with the cell kept symmetric. The six smallest candidates that meet them are run with the peer_read bench on the schematic netlist at every corner, and the smallest whose read SNM holds there is written together with its worst figures. The default count is 2000 candidates. The committed run stopped at 1713, when no new candidate was left near the best, and took 2 minutes on 8 cores that were busy with other runs. The committed views of the peer are then rebuilt with `alybitsizer schematic --sizes design/sram6t.sizes.yaml --out views/xschem`.

## 3. Sizing and Prediction

`make size` runs `alybitsizer size`, which sizes the cell in two stages and rewrites design/sram10t.sizes.yaml and the committed views. The first stage scores 3000 candidates of flavour, W and L on the hand model (alybitsizer.model) at the seven corners of both locked files, with a margin on each row. The second refines the 8 best by differential evolution (scipy, seed 1, 40 candidates at most) with ngspice runs of every bench that signoff/sram10t.toml lists, at the same corners, on the schematic netlist. Rows without a bench yet are judged on the hand model. The objective is the cell area of the layout generator's own plan. The run that made the committed sizes took about 40 minutes on 8 busy cores, of which the black-box search of `--compare` took about a third.

The margins that the search holds are given in the following table.

| Row | Figure judged | Margin |
|---|---|---|
| hold_snm | hold.snm_mv at every corner | 25 mV |
| hold_snm_mc_mean, hold_snm_mc500_mean | hold.snm_mv at 0.9 V and tt, one nominal run | 40 mV |
| read_no_flip | hand model's lowest Q of a stored 1 (highest of a 0) in a read into 50 fF, against the trip point of inverter 1 | 80 mV |
| write_time | hand model's t90 of the worse edge | 0.2 ns |
| write_time | hand model's settling of Q, QB and X before TH closes | 0.2 ns inside the 1.0 ns of W |
| hold_leakage | hand model's sum of off currents at tt | 0.2 nA |
| cell_area | layout plan | none |

doc/sizing.md compares the search with a plain black-box search of the same count. `alybitsizer predict` (also part of `make`) prints each hand figure beside the same figure from the project's own bench deck run on the schematic, and beside the extracted figure of the last signoff run (build/signoff/sram10t/spec/values.csv), with the percent difference. A hold SNM prediction more than 15% from ngspice is printed as a miss. The table below came from `alybitsizer predict` on the committed sizes after `make test`.

| Row | Corner | Hand | Schematic | Extracted |
|---|---|---:|---:|---:|
| hold_snm (mV) | tt | 467.5 | 466.9 | 473.3 |
| hold_snm (mV) | ss_cold | 519.3 | 522.2 | 526.7 |
| hold_snm (mV) | ff_hot | 406.8 | 407.1 | 415.0 |
| write_time (ns) | tt, ss_cold, ff_hot | 0.337, 0.467, 0.273 | no bench yet | no bench yet |
| hold_leakage (nA) | tt | 0.780 | no bench yet | no bench yet |
| read margin (mV, hand only) | tt, ss_cold, ff_hot | 250.4, 261.9, 224.6 | | |

The hold SNM predictions lie within 1.2% of the schematic at all seven corners. The read margin is the closest approach of Q to the trip point of inverter 1 during a read into 50 fF. Its worst value is 104 mV at sf_cold, the corner that binds the sizing.

## 4. Benches

Each bench is a plain ngspice deck under benches/ that instantiates the cell by name and is fed from {vdd}. signoff supplies the models, the corner and the cell netlists, and runs every bench on the extracted netlist. The benches built so far are listed in the following table.

| Bench | Stimulus | Figure |
|---|---|---|
| hold | hold state, Q forced and QB read, then QB forced and Q read | snm_mv, the smaller lobe of the butterfly |
| peer_read | sram6t with WL asserted and BL, BLB at VDD, Q forced and QB read, then QB forced and Q read | snm_mv, the smaller lobe of the read butterfly |

The SNM is computed by alybitsizer.snm, the bench's post script, from the two curves that the deck writes. A butterfly with no lobe beside its metastable point is a measured SNM of zero, flagged monostable, and a curve that does not span the sweep or a file that does not parse is an error.

The figures below came from `signoff run signoff/sram10t.toml` on the committed sizes, after extraction with R and C.

| Row | Figure | Limit |
|---|---|---|
| hold_snm | 473.3 mV at tt, 526.7 mV at ss_cold, 415.0 mV at ff_hot | at least 250 mV |
| hold_snm_mc_mean | 346.4 mV, mean of 40 samples at tt and 0.9 V | at least 80 mV |
| hold_snm_mc_sigma | 7.6 mV, sigma of the same samples | stretch |
| hold_snm_mc_4sigma | 315.9 mV | at least 80 mV |
| cell_area | 21.93 um2 (5.47 by 4.01 um) | at most 30 um2 |

`make full` (`signoff run signoff/sram10t_full.toml`) gave a worst hold SNM of 395.7 mV at fs_hot over the seven corners, and a mean of 346.1 mV with a sigma of 7.1 mV over 500 samples at tt and 0.9 V (mean less 4 sigma 317.6 mV, against at least 80 mV).

## 5. Sign-off

The project needs the `signoff` command of the machine. It runs the kit's KLayout DRC deck and Magic's full rules, Magic's extraction with R and C, netgen's LVS with device sizes, the benches on the extracted netlists and the planted faults of tests/faults/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on signoff/pending with its reason, and such a commit is not signed off.

The specification is locked in signoff/sram10t.limits.toml and signoff/sram10t_full.limits.toml, which are copies of the shared lock and are never edited here.

## 6. Requirements

The machine must provide Python 3.11, xschem, ngspice, Magic, netgen, KLayout, `signoff` and the sky130A kit under $PDK_ROOT. The Python packages are installed into .venv from pyproject.toml.
