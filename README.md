# Opahold

## 1 Overview

Opahold sizes the gate-bootstrapped sampling switch of an ADC front end on the IHP SG13G2 3.3 V devices, and lays out and signs off that switch. The engine is a Python 3.11 package, `opahold`, with a command of the same name.

## 2 Set-up

The project needs the tools in the table below on PATH.

| Tool | Use |
| --- | --- |
| Python 3.11 (`python3.11`) | the `opahold` package and its tests |
| ngspice 45 | simulation of the benches |
| xschem | schematic and netlist |
| KLayout | layout, DRC and the kit's KLayout LVS deck |
| Magic and netgen | extraction and LVS |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, models and rule decks |
| `pdftotext` (Debian's poppler-utils) | the kit's process specification |
| tkinter for the system's `python3` (Debian's python3-tk) | CACE, which imports matplotlib's Tk backend |
| `signoff` | sign-off of the block |

Two commands cover normal work. `make` runs the main job on the embedded default, the specification in `blocks/bootstrap_switch/spec.toml`. It builds the lookup tables, sizes the switch, emits the cell's views at those sizes into `build/main/views` and runs their testbenches through `opahold sim` at the typical corner (section 12). The report, the datasheet page and the plots of Ron against VIN and of the SFDR spectrum are written to `build/main/sim`. `make test` runs the tests. Both create the Python environments on first use, `.venv` on Python 3.11 for the package and `.venv-cace` on the system's `python3` for CACE (section 12.3).

## 3 Blocks

The bootstrapped switch is described in blocks/bootstrap_switch/README.md.

## 4 SFDR analysis

`opahold sfdr FILE` reads a table written by ngspice `wrdata` with the vectors `v(vout)` and `v(clk)`. The held value of each period is VOUT 1 ns before the rising edge of CLK, where the edge is the crossing of the midpoint of the clock swing. The last 64 held values must hold exactly 31 carrier cycles, and `--samples` and `--cycles` change these two numbers. The spectrum uses a rectangular window, so a record that is not coherent fails.

The command prints the figures in the table below. The sfdr bench takes its held values by the same rule and prints `sfdr_db` for each run.

| Figure | Meaning |
| --- | --- |
| `sfdr_db` | carrier power over the largest spur, in dB |
| `spur_bin` | FFT bin of the largest spur |
| `spur_dbc` | level of the largest spur, in dBc |
| `carrier_v` | carrier amplitude, in V |

A missing or unreadable table, a NaN, a flat clock or too few held values stops the command with the reason and a non-zero exit, and no figure is printed.

## 5 Benches on the cell with its wells

Magic extracts no isolbox, so the netlist that signoff hands a bench lacks the junctions of the isolated p-wells. Each bench that gates a row therefore runs in signoff's command form through `opahold bench DECK`. The command reads the drawn isolboxes that `make klayout-lvs` writes to `build/klayout_lvs/isolboxes.toml` once the deck has matched the layout and found each ring on its net, adds them to the cell's subcircuit in `$SIGNOFF_NETLIST`, copies the kit's `.spiceinit` into the run folder and runs the deck after the corner's header in ngspice. It prints the figures that the deck echoes. `opahold wells NETLIST OUTPUT` writes the netlist with the wells alone.

The step stops with a non-zero exit, and prints no figure, when the table is missing or garbled, when it was written for another layout than the one in `build/gds`, when a well, ring or substrate net is not in the cell's subcircuit, and when ngspice exits with an error or prints no figure.

## 6 Kit facts and ngspice runs

`opahold kit` prints the facts that the tool reads from the kit at run time. These are the voltage ratings of the hv devices, the model card's SOA thresholds, the valid geometry, the MIM density with its corner factors and the library section of each corner. The gate-oxide rating comes from the process specification through `pdftotext`, with a comma or a point as decimal mark, and must equal the drain-source maximum of the hv library header. A missing file, a line that cannot be read or a disagreement between the two stops the command and names the file and the line searched for.

Every ngspice run of the tool goes through one runner. Each run has a folder of its own with a copy of the kit's `.spiceinit` that sets one thread, and a deck that sets no seed gets seed 1. Runs that go together share a process pool with one worker for each core that the process may use. A run fails with the tail of its log when ngspice exits with an error, prints an error line, fails a measurement or prints no figure.

The sign-off runs take the simulator options of `signoff/bootstrap_switch.toml`, which select ngspice's KLU solver. The sfdr testbench and the ripple bench step at most 0.2 ns, and the other benches at most 0.1 ns. On the extracted cell of commit 0a1b6ab at tt, `signoff sim signoff/bootstrap_switch.toml sfdr --corner tt --samples 0` read 72.244 dB in 143 s with the default solver and 0.1 ns, and 72.254 dB in 63 s with KLU and 0.2 ns, each on one core. On two cores the whole `.ci/run` of commit 0a1b6ab took 67 min 25 s, above the 60 minutes that CI may take, and its sign-off spent 51 min on the rows of the specification.

## 7 Stress check

`opahold stress DECK` runs in signoff's command form like `opahold bench`. It reads every MOS device and isolbox of the cell, with its nets by pin position, from the netlist with the wells, and adds a control block to the deck that writes the voltage of each of those nets. The deck must instantiate the cell once, with one port on ground, which is taken as the substrate. The check holds each pair in the table below to its limit. The first three limits are the kit's ratings, read as in section 6.

| Pair | Limit |
| --- | --- |
| VGS, VGD and VGB, in either sense | gate-oxide maximum |
| VDS, in either sense | drain-source maximum |
| drain and source over bulk, reverse, n-well over substrate, isolation ring over p-well and over substrate | junction breakdown |
| every junction above, forward | 300 mV |

An excursion counts when it lasts 50 ps or longer. The command prints the figures in the table below, and one line that is no figure for the worst pair of each, and for every device over its rating.

| Figure | Meaning |
| --- | --- |
| `margin_mv` | smallest margin of any pair to its rating, excursions of 50 ps or longer |
| `peak_margin_mv` | the same without the filter |
| `soa_card_margin_mv` | smallest margin to the model card's SOA thresholds, which gates nothing |
| `junction_margin_mv` | 300 mV less the largest forward bias of any junction, excursions of 50 ps or longer |

A cell on an inner supply has a net VDDI fed from the port VDD, and its stages run from VDDI. Finding R19 of the Design review of the architecture asks that VDDI stand below VDD by more than the largest excess of any terminal pair of those stages over VDDI, at every corner. Two nets can pass the rails in opposite senses at once, so the check takes the excess of whole pairs, each against VDDI at the same moment. The domain of VDDI holds VDDI and the drain of every pmos whose source and n-well both lie on VDDI. A rated pair of a MOS device counts when both its nets lie in the domain or on the substrate, in the senses of the table above. The bootstrapped latch on CT and CB, the relief device on CB and the switch on VIN thus stay out, as their levels follow the input. The condition on the n-well keeps out the charger, whose source lies on VDDI and whose drain CT rises above it on the switched well NW. The command prints the two figures in the table below after the others, with excursions of 50 ps or longer, and one line that is no figure with the moment of the least drop and the device, pair, sense and moment of the largest excess. A cell without a net VDDI prints neither.

| Figure | Meaning |
| --- | --- |
| `vddi_drop_mv` | least drop of VDDI under VDD over the run |
| `vddi_excess_mv` | largest excess of a pair of the domain over VDDI |

The rule is met where `vddi_drop_mv` exceeds `vddi_excess_mv`. A cell with a net VDDI stops the command with the reason when VDDI or VDD has no voltage in the waveform, and when no rated pair lies in the domain.

With wire resistance in the extraction each terminal sits on a piece NET__* of its net. The check takes a bulk on such a piece to lie in the well or substrate of NET and a terminal on a piece of VDDI to lie on VDDI, and it writes every port of the cell and VDDI to the waveform for the power-up command and the drop. An nmos whose bulk is neither the substrate nor the p-well of an isolbox, a device shorter than the gate length at which its model is rated, a device of the kit that has no rating, a netlist or waveform line that cannot be read and a net without a voltage each stop the command with the reason.

`opahold power-up DECK` runs the power-up bench in the same way and prints the figures above over the whole run from t = 0, followed by `first_sample_error_mv` and `first_track_gap_v`. The clock edges are the crossings of CLK through half of VDD, counted once VDD has reached 0.1 V, and each held value is VOUT 1 ns before the track edge that ends its hold. The first sample is the held value of the first hold that starts after VDD has settled within 1 mV of its last value, and its error is its distance from the held value ten periods later. The command stops with the reason when VOUT stands within 1 V of VIN at the first track edge, when VDD does not settle, when fewer than eleven holds follow, when VIN differs between the two held values by more than 1 mV, and when the waveform is missing, garbled or lacks a port.

## 8 Ripple, droop and hold benches

Three more commands run in signoff's command form on the cell with its wells, as `opahold bench` does. Each runs its deck or decks in folders of its own under the run folder, each in its own ngspice process with one thread, and prints the figures in the tables below. The ripple and hold commands run their decks side by side in a process pool with one worker for each core that the process may use, at most one for each deck.

`opahold ripple DECK` runs the deck three times with the stress check of section 7, at one DC level of the supply. The level is the corner's supply moved inside the supply range of the locked corners by the 50 mV amplitude of the ripple, which gives 3.25 V at a corner of 3.3 V and 3.05 V at one of 3.0 V. The first run has no ripple and is the reference. The second has 50 mV at the sample rate, locked to the clock. The third has it three FFT bins above the sample rate, 10.46875 MHz, which makes 67 whole cycles in the record and lands in bin 3. The command sets the parameters `supply_v`, `ripple_v` and `ripple_hz` in a `.param` line under the deck's title, and takes the held values of the last 64 periods of each run by the rule of section 4.

| Figure | Meaning |
| --- | --- |
| `drop_margin_db` | 3 dB less the SFDR lost from the reference to the locked run |
| `drop_margin_async_db` | 3 dB less the SFDR lost from the reference to the async run |
| `stress_margin_mv` | the smaller `margin_mv` of the stress check over the two runs with ripple |
| `vddi_drop_mv`, `vddi_excess_mv` | the smaller drop and the larger excess of the stress check over the two runs with ripple, for a cell on an inner supply only |
| `reference_sfdr_db`, `locked_sfdr_db`, `async_sfdr_db` | SFDR of each run |
| `async_alias_dbc` | level of bin 3 of the async run, where its ripple lands, in dBc |
| `supply_dc_v` | the DC level of the supply in all three runs |

`opahold droop DECK` runs a deck that writes `v(vout)`, `v(vin)` and `v(clk)` to `droop_wave.txt`. It finds the one hold in which VIN moves by at least 99% of the input span, and prints `droop_mv`, the size of the change of VOUT from 8 ns after that hold edge to 1 ns before the next track edge. The hold step of the cell has settled by then.

`opahold hold DECK FEEDTHROUGH` runs the hold-step deck at two supplies 100 mV apart inside the supply range, one of them the corner's, and the feedthrough deck at the corner's supply. The hold-step deck sets each of eight input levels from 0.1 V to 3.2 V and then mid-scale in the middle of a hold, after two periods that charge CBOOT, and writes `hold_wave.txt`. The step at a hold edge is VOUT 20 ns after it less VOUT 1 ns before it. The feedthrough deck tracks mid-scale once, keeps the clock low, applies the full-scale sine of the sfdr bench, and writes `feedthrough_wave.txt`. The command fits a sine at the input frequency, with offset and drift, to VIN and to VOUT over the last 15 input cycles.

| Figure | Meaning |
| --- | --- |
| `feedthrough_rejection_db` | amplitude of the input over the amplitude it leaves on VOUT in hold, in dB |
| `pedestal_spread_mv` | largest less smallest hold step over the eight levels |
| `pedestal_mv` | hold step at mid-scale at the corner's supply |
| `pedestal_per_volt_mv` | change of the mid-scale hold step per volt of supply, in mV/V, negative where the step grows more negative with the supply |

Each command stops with the reason, and prints no figure, when a deck or a table is missing or garbled, when a table lacks a vector, when a run holds too few held values, when no hold or more than one sees the input ramp, when the input moves across a measured hold edge or stands at another level than the eight of the specification, when the clock tracks within the feedthrough window or the input is not the full-scale sine, and when ngspice fails.

## 9 Lookup tables

`make lut` runs `opahold lut`, which sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at the corners tt, ss, ff, sf and fs and at -40 C, 27 C and 125 C, and writes the tables below to `build/lut/`. The 30 runs share two workers, and the command prints its wall time as `lut_build_s`. Each device is 10 um wide, and every figure is given per um of width. The gate lengths run from the rated minimum, 0.6 um for the nmos and 0.5 um for the pmos, to 2 um.

| Table | Axes | Figures |
| --- | --- | --- |
| `DEVICE_op.csv` | L, VGS 0 V to 3.3 V in 50 mV steps, VDS 10 mV to 3.3 V at 8 points, VSB 0 V to 3.2 V at 10 points | drain current, gm, gds, gmb, cgg, cgs, cgd, cgb and threshold voltage |
| `DEVICE_ron.csv` | L, VGS, VSB in 0.2 V steps | conductance and on-resistance times width at VDS = 0 |
| `DEVICE_charge.csv` | L, VIN 0 V to 3.2 V in 20 mV steps | cgg and gate charge at the hold bias, with the gate at VSS and the other terminals at VIN |

The capacitances include the overlap capacitances, which PSP reports apart from its intrinsic ones. The bias axes of the pmos hold magnitudes in its on sense. The gate charge is the integral of cgg over VIN, since the model does not report the charge itself.

A lookup matches the corner exactly and interpolates linearly over temperature, L and the bias axes. A query outside the swept range, a missing table, a table that lacks a column or a grid point, and a table written for another kit each stop the lookup with the reason.

Linear interpolation is close in strong inversion, but it misses in two places, which the tests keep as listed misses. The table below gives both at tt and 27 C for the nmos of 0.6 um, halfway between grid points, against a direct ngspice operating point.

| Case | Bias | Table over direct run |
| --- | --- | --- |
| drain current in weak inversion | VGS 0.525 V, VDS 1.6 V, VSB 0 V | +25.8% |
| gds near the edge of saturation | VGS 1.0 V, VDS 0.3 V, VSB 0 V | +44.1% |

## 10 Sizing and the reference audit

`opahold/equations.py` holds the design equations as plain functions in SI units. They give the sampled kT/C noise and its budget, the two-phase bootstrap with the gate charge of the switch taken from the tables, tracking distortion and the split of the SFDR row into shares, settling, the charger current and the MIM area.

`opahold size` reads the sampling conditions from `blocks/bootstrap_switch/spec.toml` and the binding rows and corners from the locked specification, and writes `build/size/sizes.toml`. It gives the SFDR row equal shares in amplitude to tracking distortion and to the hold edge, which sets the tracking share at 78 dB. It then takes the smallest CBOOT, and with it the narrowest switch, for which the tracking share, the Ron spread row and the settling row are met at every locked corner. The switch width steps by 2 um from 2 um to 40 um, and CBOOT by 0.1 pF from 0.3 pF to 8 pF. MB follows from the rule that CB settles with the time constant that MS gives VOUT, and the charger from the current that refills CBOOT in 0.3 of a period. `opahold size --at WIDTH_UM CBOOT_PF` prints the predictions for given sizes instead. A specification that lacks a key or holds one that is no number stops the command with the key named.

`opahold audit --write doc/reference_audit.md` recomputes every printed figure of the reference notes that bears on the switch from `tests/fixtures/reference_figures.toml` and writes the audit. A figure within 5% of its recomputed value is consistent.

## 11 Validation

`make validate` runs `opahold validate --write doc/validation.md`. It holds the predictions of `opahold size` for the committed sizes against ngspice transients of the emitted cell schematic with its wells at tt, ss_hot and ff_hot, and writes the table of `doc/validation.md`. A prediction within 25% of the simulated figure passes. In the run at commit 53947f0 that wrote the document, on the cell with its isolation rings on CT, the on-resistance, its spread, the settling time and the gate-voltage loss passed at every corner, and the tracking spur passed at ff_hot and missed at tt and ss_hot. The document gives each figure with its ratio.

## 12 Testbenches and their two paths

### 12.1 Testbenches

`opahold emit` renders four xschem testbenches of the cell and its CACE datasheet along with the cell's own views. Each testbench comes in two forms from one template. The CACE form lies in `blocks/bootstrap_switch/cace/templates/` and takes its conditions, models and result path from CACE. The signoff form lies in `blocks/bootstrap_switch/xschem/`, takes the supply from the `{vdd}` parameter and holds neither models nor the cell, since signoff supplies both. The stimulus, the timing and the analysis are those of the validation, so the testbenches and the validator give the same figures. The table below gives the testbenches.

| Testbench | Stimulus | Figures |
| --- | --- | --- |
| `tb_sfdr` | full-scale sine from 0.1 V to 3.2 V, 31 carrier cycles in 256 held values in the CACE form and in 64 in the signoff form | `sfdr_db` |
| `tb_ron` | VIN at 8 levels from 0.1 V to 3.2 V, each set in hold and tracked, with 10 uA into VOUT for part of each track phase | `ron_mean_ohm`, `ron_spread_pct` |
| `tb_settle` | steps from 0.1 V to 3.2 V and back, each starting from a held value within 0.1 V of the level it leaves | `settle_ns` |
| `tb_gate_loss` | the stimulus of `tb_ron` | `gate_loss_v` |

The datasheet `blocks/bootstrap_switch/cace/bootstrap_switch.yaml` has one parameter for each figure, with the limits of the locked specification and the conditions of its typical corner. Each parameter runs a user script in `blocks/bootstrap_switch/cace/scripts/`, which computes the figure with the `opahold` package. CACE scales a limit by the prefix of its unit, so the scripts give it the settling time in seconds and the Ron spread as a fraction.

The signoff forms of `tb_sfdr`, `tb_ron` and `tb_settle` are the decks of the sfdr, ron and settle benches in `signoff/bootstrap_switch.toml`, which run them through `opahold bench` on the extracted cell with its wells (section 5) and then through `opahold figures`. `make netlist` netlists all four signoff forms into `build/netlist/tb/`.

### 12.2 Simulation

`opahold sim [DATASHEET] [--corner tt] [--out build/sim]` runs CACE on a copy of the datasheet with the conditions of the corner, one job, one parameter at a time and no plots. A figure that CACE does not give runs in plain ngspice instead, on the same testbench with the conditions substituted by the command, netlisted with xschem and run with one thread and seed 1. A figure falls back when CACE exits with a code other than 0 or 2, when its summary lacks the figure or marks it neither pass nor fail, when the value cannot be read, and when CACE's mark disagrees with the limits. Exit code 2 is CACE's mark of a missed limit and is taken only if its summary shows that miss. The command writes the files in the table below.

| File | Content |
| --- | --- |
| `report.json` | each figure with its value, limits, verdict, path and the reason for a fallback |
| `report.md` | the same as a datasheet page |
| `ron_levels.csv` | Ron at each input level |
| `sfdr_held.csv` | the held values of the SFDR record |
| `ron.png` | Ron against VIN |
| `spectrum.png` | the spectrum of the held values, with the largest spur marked |

A missing xschem or ngspice and a failure on the plain path stop the command with the reason and leave no report.

For a bench under signoff, `opahold netlist TESTBENCH OUTPUT` netlists a testbench beside a copy of the cell's symbol marked primitive, so that the netlist holds the cell's instance alone. `opahold figures BENCH TABLE` prints the figures of a run of the signoff form as `name = number` lines.

### 12.3 CACE 2.13.0 on this kit

CACE runs the testbenches here with ngspice 45 and the kit's xschemrc and `.spiceinit`. It imports matplotlib's Tk backend on start, and Debian's python3.11 has no tkinter, so `make venv` installs CACE with the package into `.venv-cace` on the system's `python3`, and `opahold sim` starts it from there or from the interpreter that `OPAHOLD_CACE_PYTHON` names. Where that environment is missing, every figure falls back and the report says why. The plain path needs no CACE, and converts the results of the user scripts to the datasheet's units by CACE's rules for the prefixes. CACE behaves in the further ways in the table below, which the command works around.

| Behaviour | Handling |
| --- | --- |
| a datasheet that CACE refuses ends the run with exit code 0 and no run folder | a run without its one run folder falls back |
| a result of exactly zero passes whatever its limit | the verdict comes from the limits, and a disagreement falls back |
| a user script that prints hangs CACE | the scripts print nothing and raise on an error |
| the exit code of xschem on a testbench is not read | a missing result file fails the parameter |
| a quote in a code block ends the block's text in the netlist | the control lines hold no quotes |
| parameters netlist their testbenches in parallel threads | one parameter runs at a time |

## 13 Schematic studies

A candidate cell is studied on its schematic before it is drawn. `make study CANDIDATE=FILE BENCH="BENCH ..." CORNER=NAME` runs `opahold study`, which sets out a project tree of its own in `build/study/CANDIDATE-BENCH-CORNER` and runs the benches there with `signoff sim signoff/bootstrap_switch.toml BENCH ... --schematic --samples 0 --corner NAME`. The candidate is a device table in the form of `blocks/bootstrap_switch/devices.toml`, and the candidates lie in `blocks/bootstrap_switch/study/`. The benches are those of the sign-off configuration. CORNER names one corner of the locked specification or several separated by commas, and JOBS sets the number of simulations at once.

The study writes only the files in the table below, all inside its folder. `blocks/bootstrap_switch/devices.toml` and the main build folder stay as they are, and studies in separate folders can run at once. A second run of the same study clears its folder first, and a folder that no study wrote is never cleared.

| File | Content |
| --- | --- |
| `blocks/bootstrap_switch/devices.toml` | the candidate, as the block's device table |
| `views/` | the cell's views emitted from it |
| `build/netlist/bootstrap_switch.spice` | the cell without its isolboxes, netlisted as `make netlist` does |
| `build/netlist/tb/` | the signoff forms of the testbenches |
| `blocks/bootstrap_switch/benches/` | copies of the bench decks |
| `build/klayout_lvs/isolboxes.toml` | the isolboxes at the sizes of the table for the wells step, with the hash of the device table in place of a layout's |
| `signoff/bootstrap_switch.toml` | the cell without a layout, with the simulator options and benches of the sign-off, and a copy of the locked specification |
| `study.log` | the command and all that signoff printed |

A table `[initial]` in a device table gives voltages of the cell's nodes, such as the state of a latch in hold. Every bench that starts from an operating point, in the sign-off and in a study alike, sets them with a line `.ic` on each piece of each net of the cell's instance, since an extraction with wire resistance splits a net into pieces. A deck that starts from zero with `uic`, such as the power-up bench, gets none, and a net that the cell does not have stops the bench.

The command stops with the reason, before it writes anything, when the candidate is missing or cannot be read, when `[initial]` names a net that the cell does not have or gives no number, when a bench or corner is not in the sign-off configuration, when the table holds no isolbox, and when the folder exists and no study wrote it. After the run it exits with 1 when signoff exits with an error, which signoff also does when a binding row is missed.

## 14 Sign-off

`make signoff` runs `signoff run signoff/bootstrap_switch.toml`. Only a last line of SIGNOFF PASS from that command is signed off.
