# alybitsizer

alybitsizer sizes transmission-gate SRAM bitcells on SKY130 at a supply of 1.2 V. Its first cell, sram10t, is the process-variation tolerant 10T cell of Singh, Mathew, Mohanty and Pradhan (section III). Two inverters hold the bit, a hold gate (TH) closes the loop in hold and read, a write gate (TW) drives Q from Data_In, and a read gate (TR) connects Q to Data_Out at full swing, so the cell needs no precharge and no sense amplifier. A logic-rule 6T cell will follow as the reference peer.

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

## 2. Use

Two commands cover the daily work. Both create the virtual environment in .venv on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every view of the default design into build/ from the committed sizes file (schematic, netlist, layouts of the cell and of the 2x2 array) and prints the sizes |
| `make test` | runs the unit tests, then `signoff run signoff/sram10t.toml` whole, then prints signoff/pending |

`make full` runs `signoff run signoff/sram10t_full.toml`, which adds the skewed corners sf and fs at -40 C and 85 C and the 500-sample mismatch rows, in about a minute on 8 cores. A release needs SIGNOFF PASS from both `make test` and `make full` on the same commit, so the full run keeps a row on signoff/pending until it has passed on the current layout.

The tool's device stage is run by hand, not by make. `alybitsizer characterise` sweeps ID of each of the four flavours at each of the seven corners into build/characterise/ (28 ngspice runs, one thread each, sharing the cores), and `alybitsizer fit` fits one alpha-power model per flavour and corner into design/fits.json and writes its errors into doc/fits.md. On 8 cores the sweeps took 17 s and the fits about 23 s in the run that made the committed fits. Their medians are at most 4.5%, but 18 of the 28 fits miss the stated worst error of 20% in places, which stand on signoff/pending.

`make update-views` copies the schematic and symbol just built over the committed ones in views/xschem after a change of sizes or generator. No make goal runs a sizing.

## 3. Benches

Each bench is a plain ngspice deck under benches/ that instantiates the cell by name and is fed from {vdd}. signoff supplies the models, the corner and the cell netlists, and runs every bench on the extracted netlist. The benches built so far are listed in the following table.

| Bench | Stimulus | Figure |
|---|---|---|
| hold | hold state, Q forced and QB read, then QB forced and Q read | snm_mv, the smaller lobe of the butterfly |

The SNM is computed by alybitsizer.snm, the bench's post script, from the two curves that the deck writes. A butterfly with no lobe beside its metastable point is a measured SNM of zero, flagged monostable, and a curve that does not span the sweep or a file that does not parse is an error.

The figures below came from `signoff run signoff/sram10t.toml` on the committed sizes, after extraction with R and C.

| Row | Figure | Limit |
|---|---|---|
| hold_snm | 461.9 mV at tt, 507.4 mV at ss_cold, 402.1 mV at ff_hot | at least 250 mV |
| hold_snm_mc_mean | 343.5 mV, mean of 40 samples at tt and 0.9 V | at least 80 mV |
| hold_snm_mc_sigma | 8.8 mV, sigma of the same samples | stretch |
| hold_snm_mc_4sigma | 308.2 mV | at least 80 mV |
| cell_area | 24.30 um2 (6.06 by 4.01 um) | at most 30 um2 |

`make full` (`signoff run signoff/sram10t_full.toml`) gave a worst hold SNM of 393.1 mV at fs_hot over the seven corners, and a mean of 344.9 mV with a sigma of 8.7 mV over 500 samples at tt and 0.9 V (mean less 4 sigma 310 mV, against at least 80 mV).

## 4. Sign-off

The project needs the `signoff` command of the machine. It runs the kit's KLayout DRC deck and Magic's full rules, Magic's extraction with R and C, netgen's LVS with device sizes, the benches on the extracted netlists and the planted faults of tests/faults/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on signoff/pending with its reason, and such a commit is not signed off.

The specification is locked in signoff/sram10t.limits.toml and signoff/sram10t_full.limits.toml, which are copies of the shared lock and are never edited here.

## 5. Requirements

The machine must provide Python 3.11, xschem, ngspice, Magic, netgen, KLayout, `signoff` and the sky130A kit under $PDK_ROOT. The Python packages are installed into .venv from pyproject.toml.
