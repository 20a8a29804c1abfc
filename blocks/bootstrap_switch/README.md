# Bootstrapped sampling switch

## 1 Function

The cell samples VIN onto a 2 pF capacitor at VOUT. It tracks while CLK is high and holds while CLK is low, at 10 MS/s. The switch MS is an `sg13_hv_nmos` whose gate is lifted to about VIN plus VDD in track, so that its gate-source voltage stays nearly constant over the 0.1 V to 3.2 V input range. The first cut described here was sized by hand. The sizing engine replaces these sizes in release 1.

## 2 Pins

The cell has five pins.

| Pin  | Direction | Function                                                     |
|------|-----------|--------------------------------------------------------------|
| VDD  | supply    | 3.0 V to 3.3 V                                               |
| VSS  | supply    | ground and substrate                                         |
| CLK  | input     | track when high, hold when low, edges of 0.2 ns              |
| VIN  | input     | analog input, 0.1 V to 3.2 V (driver in the paragraph below) |
| VOUT | output    | to the 2 pF sampling capacitor                               |

VIN must be driven from a source that holds the pin through the hold edge, where the cell draws a short pulse of current from VIN. A driver of 50 ohm needs 10 pF from VIN to VSS at the pin. Through the same resistance with no capacitor at the pin, the sfdr and sfdr_mc rows fail at tt. CLK must switch with the edges given in the table, and its timing must not follow ripple on VDD. With 1 ns edges and that driver, the sfdr row fails at tt. With CLK from a buffer on the rippled VDD, the ripple_async row fails at ss_hot. The figures of the cell in section 5 are taken with VIN and CLK from ideal sources and with CLK at the DC level of VDD. In the power-up bench of section 5.8 alone, the high level of CLK follows VDD as it ramps.

## 3 Circuit

### 3.1 Operation

In hold, MCB pulls the bottom plate CB of the bootstrap capacitor CBOOT to VSS and the charger MCH fills it to VDD from the top plate CT. The gate G of MS is held at VSS through the relief device MR and the foot MN.

At the track edge MK pulls node X down to CB. The PMOS MP then joins CT to G, MB joins CB to VIN, and G rises to VIN plus the stored voltage. MX keeps X on CB for the rest of the track phase, so X follows the input. MNL, gated by the delayed clock CKD, keeps N1 on VSS until MR has turned off. The channel charge that MN releases as CKB falls then lands on N1 alone and not on G.

At the hold edge MXP lifts X to VDD and MN pulls G down through MR. The switch opens on this edge. MCB, on CKB like MN, empties CB from the same edge, so while G falls the cell draws a short current from VIN through MB (section 2). The charger then starts again. MXP is wide, so that X rises fast whatever the input and the moment at which MS opens does not move with the input (section 5.2).

CBL, a MIM capacitor from CB to VSS, holds the bottom plate steady through the hold edge. The likely path is MP, which at the hold edge still joins CT to G for as long as CT stands more than a threshold above VDD, so that the fall of G depends on how far CT sags, and that depends on the input.

The bulk BW of MS is switched. In track MBT, gated by G, ties it to VIN, so the threshold of MS does not move with the input. In hold MBH ties it to VSS, so the junctions of MS stay reverse-biased however far VIN moves during the hold. MBH is driven through a delay of two inverters of 1 um gate length (CKE, CKD), so that the bulk is released only after MS has opened. MBT is only 0.5 um wide, so that BW cannot rise ahead of VOUT at the track edge.

### 3.2 Voltage stress

G and CT reach VIN plus VDD, about 6 V. Each device that touches them is placed so that, in steady track and in steady hold, no terminal pair spans more than the boost voltage. Section 5.4 gives the transients where this does not yet hold. MB, MX, MK, MR and MC sit in an isolated p-well on CB. MS and MBT sit in an isolated p-well on BW. Both isolation rings are on CT, which is VDD in hold and VIN plus the boost in track, so that neither p-well stands above its ring, also while VDD ramps up under a high input (section 5.8). MP has its n-well on CT. The charger MCH has its n-well on NW, which the pair MWA and MWB holds at the higher of VDD and CT. MWA is gated by G, so that in hold it ties NW to VDD. A selector gated by CT left NW floating at about 3.7 V through the hold, 3.7 V from the gate of MCH.

MR is the stress-limiting device. Its gate is X, which equals the input in track, and its source N1 is held on CB in track by the weak keeper MC. MR therefore sees only the boost voltage between G and N1 in track, and MN and MNL see no more than the input. A short across MR would put G on the drains of MN and MNL. At the hold edge MR still sees up to 3.65 V, one of the two worst pairs of the cell (section 5.4).

### 3.3 Devices

The device table `devices.toml` is the single source of sizes. `opahold emit` renders the schematic and the symbol from it, and the layout script reads it too. All gate lengths are at least 0.6 um for NMOS and 0.5 um for PMOS, the lengths for which the kit states the gate-oxide rating.

| Device | Type | W (um) | L (um) | Fingers | Bulk | Role                                  |
|--------|------|-------:|-------:|--------:|------|---------------------------------------|
| MS     | hv n |     12 |    0.6 |       2 | BW   | sampling switch                       |
| MBT    | hv n |    0.5 |    0.6 |       1 | BW   | bulk to VIN in track                  |
| MBH    | hv n |      1 |    0.6 |       1 | VSS  | bulk to VSS in hold                   |
| MB     | hv n |     20 |    0.6 |       2 | CB   | bottom plate to VIN in track          |
| MCB    | hv n |     30 |    0.6 |       4 | VSS  | bottom plate to VSS in hold           |
| MX     | hv n |      1 |    2.0 |       1 | CB   | keeps X on CB in track                |
| MK     | hv n |      2 |    0.6 |       1 | CB   | pulls X down at the track edge        |
| MXP    | hv p |     20 |    0.5 |       2 | VDD  | lifts X to VDD in hold                |
| MR     | hv n |     30 |    0.6 |       4 | CB   | relief device, stress-limiting        |
| MN     | hv n |     30 |    0.6 |       4 | VSS  | foot of the gate pull-down            |
| MNL    | hv n |     10 |    0.6 |       1 | VSS  | holds N1 until X has fallen           |
| MC     | hv n |    0.5 |    5.0 |       1 | CB   | keeps N1 on CB in track               |
| MP     | hv p |      2 |    0.5 |       1 | CT   | top plate to gate in track            |
| MCH    | hv p |     10 |    0.5 |       1 | NW   | charger                               |
| MWA    | hv p |      1 |    0.5 |       1 | NW   | well selector, VDD side, gate on G    |
| MWB    | hv p |      4 |    0.5 |       1 | NW   | well selector, CT side                |
| MINP   | hv p |     16 |    0.5 |       2 | VDD  | clock inverter                        |
| MINN   | hv n |      8 |    0.6 |       1 | VSS  | clock inverter                        |
| MD1P, MD2P | hv p | 1 |    1.0 |       1 | VDD  | bulk release delay                    |
| MD1N, MD2N | hv n | 1 |    1.0 |       1 | VSS  | bulk release delay                    |
| CBOOT  | MIM  |     30 |     30 |         |      | bootstrap capacitor, 1.35 pF          |
| CBL    | MIM  |     16 |     16 |         |      | fixed load on CB, 0.38 pF             |
| DIS    | isolbox |   14 |     16 |         | VSS  | p-well BW of MS and MBT, ring on CT   |
| DIB    | isolbox |   16 |     20 |         | VSS  | p-well CB of MB, MX, MK, MR and MC, ring on CT |

## 4 First sizing

### 4.1 Sampling capacitor and noise

The 2 pF of the specification gives a sampled noise of sqrt(kT/Cs) = 45 uV rms at 27 C and 52 uV rms at 125 C. The 12-bit LSB over the 3.1 V input span is 757 uV, and a quarter of it, the settling and droop bound, is 189 uV.

### 4.2 SFDR budget

The binding SFDR row is 72 dB, a spur of 2.5e-4 of the carrier. Two mechanisms share it, each given 78 dB (1.26e-4), so that the two add to no more than the row even in phase. The first is tracking distortion, from the spread of the on-resistance over the input. The second is the hold edge, where the channel charge and the overlap charge of MS and the timing of the gate's fall all depend a little on the input. Supply ripple through CBOOT is judged by its own rows.

### 4.3 Switch width

Tracking distortion is HD ≈ π fin Ron Cs δ. With fin = 4.84 MHz and Cs = 2.2 pF at the wcs corner, π fin Cs is 3.35e-5 per ohm, so the 78 dB share needs Ron δ ≤ 3.8 ohm. With the bulk switched to the source, δ comes only from the variation of the gate-source voltage over the input. Taking the gate charge of MS and MB at 3 fF per um of width, 96 fF for the 32 um of section 3.3, the track gate-source voltage falls by 96 fF × 3.1 V / 1.51 pF = 0.20 V over the input range, a deviation of ±0.1 V from its mean on an overdrive of about 1.9 V at ss_hot. That gives δ = 5% and asks for Ron ≤ 73 ohm. Ron times width at ss_hot is 3228 ohm um (Design review of the architecture, finding R9), so the tracking share alone would ask for 44 um.

The hold-edge share bounds the width from above, and it binds first. It grows with W, as the width sweep of section 5.1 shows. At 16 um the extracted cell reads 71.3 dB at tt, and at 12 um all three corners clear 72 dB, so the width was cut to 12 um, drawn as two fingers of 6 um. At that width the third harmonic, the mark of tracking distortion, is the largest spur only at ss_hot, and it stays below the share that the 3 fF per um estimate predicts. The sizing engine takes the gate charge from the tables in release 1 and will tell how far that estimate is pessimistic.

### 4.4 Settling

Ron of the 12 um switch at ss_hot is 3228 / 12 = 269 ohm, so the time constant on 2.2 pF is 0.59 ns. Settling to a quarter LSB from a full-scale step takes ln(3.1 V / 189 uV) = 9.7 time constants, 5.7 ns. With a gate rise of 2 ns the step settles in about 8 ns, against the 20 ns of the settling row.

### 4.5 Bootstrap capacitor

The gate node carries the gate charge of MS and MB at about 3 fF per um of width, 96 fF for 32 um, and the gates and junctions of MBT, MX, MC, MCH and MR, about 60 fF more. With Cp near 160 fF, a CBOOT of 1.35 pF (30 um by 30 um at 1.5 fF/um2) keeps the boost ratio CBOOT / (CBOOT + Cp) at 0.89, which puts the track gate-source voltage near 2.9 V at 3.3 V supply. CBOOT was not made larger, since a higher gate voltage raises the channel charge of MS and with it the hold-edge share.

### 4.6 Gate rise and drive

MP is 2 um wide, so that G rises slowly enough for VOUT to follow before G arrives at its full value. This keeps the largest gate-drain voltage of MS in the sfdr bench, printed as `sfdr.ms_vgd_max_v`, near the 3.3 V rating. The charger must refill CBOOT within about 0.3 of the 100 ns period, I = CBOOT VDD / (0.3 T) = 150 uA, well inside what a 10 um hv PMOS gives.

The gate pull-down must be fast and equal for all inputs, since a hold edge whose timing moves with the input turns the steep near-Nyquist input into distortion. MR and MN are therefore 30 um wide against the 2 um of MP, and the clock inverter that drives MN is sized up to match.

### 4.7 Sizes from the engine

`opahold size` at commit 24672a3, on the tables of `make lut`, sizes the cell for the 78 dB tracking share at every locked corner. The table below sets its sizes beside those of the committed cell.

| Size           | Engine  | Committed cell | Used in the cell |
|----------------|--------:|---------------:|------------------|
| MS width       | 22 um   | 12 um          | committed        |
| CBOOT          | 4.5 pF  | 1.35 pF        | committed        |
| MB width       | 49.5 um | 20 um          | committed        |
| MCH width      | 11.7 um | 10 um          | committed        |

The engine sizes against tracking distortion alone and takes the Ron deviation over the input as its δ, and it leaves the hold edge to its share. For the committed sizes, `opahold size --at 12 1.35` predicts a tracking spur at 76.5 dB, 68.3 dB and 72.0 dB below the carrier at tt, ss_hot and ff_hot, with a Ron spread of 3.0%, 4.2% and 3.4%. The extracted cell reads 75.2 dB, 77.2 dB and 80.4 dB for its largest spur (section 5.3), and in the sign-off run at commit 1447ec8 the spur at ss_hot was the third harmonic. The tracking share is therefore pessimistic by at least 9 dB at ss_hot, and the cell keeps its hand sizes. The hold-edge share binds the width from above, as section 4.3 found, so the wider engine switch would trade the one share against the other. The engine's prediction of SFDR is held against ngspice in the validation of release 1.

The main job emits the cell at the engine's sizes and simulates its schematic at tt through CACE. In the CI run of `make` at commit ae561fd, through CACE, that cell read 67.8 dB for SFDR, below the 72 dB row, with the largest spur at the second harmonic, a mean Ron of 89.3 ohm and a Ron spread of 2.2%. Its tracking error is smaller than that of the committed cell, since both Ron and its spread are lower, so the loss comes from the hold edge of the wider switch, which the engine leaves to its share. The engine's sizes thus miss a row that the hand sizes meet, and the cell keeps its hand sizes.

## 5 Simulated figures

### 5.1 Width sweep

The width of MS was chosen with the sfdr bench, before the benches simulated the well junctions and while MXP was 10 um wide. The table below gives it for three widths of MS, each as two fingers, with every other size as then committed. Each figure comes from `signoff sim signoff/bootstrap_switch.toml sfdr --corner CORNER --samples 0`, on the schematic netlist with `--schematic` and otherwise on the netlist that Magic extracts from the layout, after the width in `devices.toml` was changed and the schematic, netlist and layout were remade.

| W of MS (um) | Netlist   | tt (dB) | ss_hot (dB) | ff_hot (dB) |
|-------------:|-----------|--------:|------------:|------------:|
|            8 | schematic |    78.7 |        71.9 |        73.4 |
|            8 | extracted |    75.6 |        70.3 |        71.2 |
|           12 | schematic |    75.1 |        75.5 |        76.5 |
|           12 | extracted |    74.9 |        73.6 |        75.0 |
|           16 | schematic |    70.8 |        73.9 |        72.4 |
|           16 | extracted |    71.3 |        72.4 |        72.6 |

A narrower switch loses the third harmonic of tracking at ss_hot, and a wider one loses the second harmonic of the hold edge at tt and ff_hot.

### 5.2 Isolated wells

Magic extracts no isolbox, so the netlist that signoff simulates holds neither well junction. Every bench that gates a row therefore runs in signoff's command form. `opahold bench` adds the two isolboxes that the kit's KLayout LVS deck finds in the layout (section 6) to the cell's subcircuit, and runs the bench deck on that netlist in ngspice. The table below gives the sfdr figure of the extracted cell with and without the wells. The two rows of the plain deck come from `signoff run signoff/bootstrap_switch.toml` at commits 6b77b64 and c44931b. The committed cell's row comes from the sign-off run of section 5.3. Every other row comes from `signoff sim signoff/bootstrap_switch.toml sfdr --samples 0` on a copy of the cell of commit 99ad19b with the sfdr bench of commit f73134c and the change named. For the command row without wells that copy had the wells step disabled. It equals the deck row above it to the last digit, so the command path itself changes nothing.

| MXP (um) | CBL | Bench   | Wells | tt (dB) | ss_hot (dB) | ff_hot (dB) |
|---------:|-----|---------|-------|--------:|------------:|------------:|
|       10 | no  | deck    | no    |    71.4 |        66.7 |        68.4 |
|       10 | yes | deck    | no    |   74.92 |       73.58 |       75.03 |
|       10 | yes | command | no    |   74.92 |       73.58 |       75.03 |
|       10 | yes | command | yes   |   75.33 |       71.92 |       76.15 |
|       10 | no  | command | yes   |   73.68 |       72.12 |       71.89 |
|       20 | yes | command | yes   |   76.05 |       75.09 |       78.30 |
|       20 | no  | command | yes   |   75.84 |       75.41 |       74.02 |
|       30 | yes | command | yes   |   75.52 |       76.33 |       77.55 |

With the wells, the cell as first drawn missed the row at ss_hot by 0.08 dB, with the third harmonic as the largest spur. The table below gives that corner after one change at a time, each from `signoff sim signoff/bootstrap_switch.toml sfdr --corner ss_hot --samples 0` on a copy as above.

| Change                     | ss_hot (dB) |
|----------------------------|------------:|
| none                       |       71.92 |
| MBT 1 um                   |       71.98 |
| MBT 4 um                   |       71.85 |
| MB 30 um, 3 fingers        |       71.62 |
| MS 10 um                   |       72.51 |
| MS 11 um                   |       72.22 |
| MS 14 um                   |       71.41 |
| CBOOT 33 um by 33 um       |       71.60 |
| CBL 20 um by 20 um         |       71.04 |
| MXP 20 um, 2 fingers       |       75.09 |
| MXP 30 um, 3 fingers       |       76.33 |

The spur grows with each change that adds charge at the hold edge, a wider MS or a larger CBOOT or CBL, and hardly moves with the bulk switch MBT or the input device MB. It falls by 3 dB to 4 dB once X rises faster. The likely mechanism is the gate pull-down: MR conducts fully only once X has risen from the input to VDD, so a slow rise of X makes the moment at which MS opens depend on the input. MXP was widened to 20 um, which leaves at least 3.1 dB of margin at every corner. With MS at 10 um the cell read 77.56 dB at tt and 76.89 dB at ff_hot, but only 72.51 dB at ss_hot, so the width of MS stays at 12 um.

The wells raise the figure at tt and ff_hot, since the CB well's junction adds to the fixed capacitance on CB. CBL is no longer needed to meet the row. The committed cell without CBL reads 74.0 dB at ff_hot against 78.3 dB with it, so CBL stays for its margin at ff_hot. It no longer stands in for the well junction, which the benches now simulate.

### 5.3 Sign-off figures

The table below gives the figures of the committed cell from `signoff run signoff/bootstrap_switch.toml` at commit 53947f0, on the netlist extracted from the layout with capacitance only and the wells added. Section 5.9 gives the same rows with wire resistance, which the sign-off extracts since commit 9d570fb. The sfdr, ron and settle benches are the signoff forms of the emitted testbenches.

| Figure                   | tt      | ss_hot  | ff_hot  | Row             |
|--------------------------|--------:|--------:|--------:|-----------------|
| `sfdr.sfdr_db`           | 73.71   | 74.49   | 73.79   | at least 72 dB  |
| `ron.ron_spread_pct`     | 3.91    | 4.38    | 4.87    | at most 10 %    |
| `settle.settle_ns`       | 5.79    | 9.97    | 7.55    | at most 20 ns   |

Over 20 fixed-seed mismatch samples at tt the sfdr bench read 73.64 dB to 73.77 dB, against the 72 dB of the sfdr_mc row, and the ron bench read 3.89% to 3.97%, against the 10% of the ron_spread_mc row. The mean Ron at tt is 172.0 ohm. The cell measures 6172 um2 against 15000 um2. One run of the sfdr bench on the extracted cell at tt took 43 s of wall time on two cores at commit 19dbc11, extraction and wells included, in `taskset -c 0,1 signoff sim signoff/bootstrap_switch.toml sfdr --corner tt --samples 0`.

Before the isolation rings moved from VDD to CT for the power-up bench (section 5.8), the same run at commit 19dbc11 read 75.19 dB, 77.20 dB and 80.37 dB for SFDR and 3.33%, 3.59% and 4.44% for the Ron spread. The likely cause is the junction of each ring to the substrate, which now loads CT, whose voltage follows the input. The row keeps 1.7 dB of margin at tt.

The sfdr and ron_spread rows catch a bootstrap capacitor that is too small. The planted faults `cboot_quarter_sfdr` and `cboot_quarter_ron` cut CBOOT to 15 um by 15 um in a copy of the project. In the fault runs of the sign-off run at commit 53947f0 the extracted copy with its wells read 67.47 dB, 60.52 dB and 62.06 dB for SFDR and 11.69%, 12.74% and 14.24% for the Ron spread at tt, ss_hot and ff_hot, and both rows failed as they must.

The ron_spread row also catches a switch whose bulk stays on VSS. The planted fault `bulk_to_ground` moves the gate of MBT to VSS and the gate of MBH to VDD in a copy of the project, so that MBT never conducts and MBH holds BW on VSS in track and in hold. The fault moves gate nets only, so every device keeps its place and its well, and the copy builds, passes the kit's KLayout LVS step and extracts with the layout script unchanged. The layout script refuses a table that puts the bulk pin of MS itself on VSS, since it draws MS in the p-well BW. In the fault run of `signoff run signoff/bootstrap_switch.toml --only faults -j 3` at commit 35c58d1, with wire resistance extracted (section 5.9), the copy read a Ron spread of 22.40%, 29.84% and 21.13% at tt, ss_hot and ff_hot, and the row failed as it must. Its mean Ron at tt was 240.7 ohm, and Ron rose steadily with the input, as the threshold of MS now follows the source over a bulk held at VSS.

### 5.4 Voltage stress

The stress bench steps VIN between 0.1 V and 3.2 V in the middle of each hold for ten periods, so that every track edge finds VOUT 3.1 V away from VIN, and then runs the sine of the sfdr bench for 32 periods. `opahold stress` runs it on the extracted cell with its wells and holds every terminal pair of every device to the kit's ratings, 3.3 V on the gate oxide and from drain to source and 12 V on each junction in reverse. It also holds every junction to 300 mV of forward bias. The kit states the ratings at 27 C only, and every corner is held to them. The model cards carry lower SOA thresholds, 3.0 V and 1.6 V from drain or source to bulk, which the kit ships switched off and which an inverter at the rated supply already exceeds. Their margin is printed and gates nothing.

The table below gives the figures of the committed cell from `signoff sim signoff/bootstrap_switch.toml stress --samples 0` on the tree of commit 1447ec8. Both rows are missed at every corner.

| Figure                        | tt       | ss_hot   | ff_hot   | Row           |
|-------------------------------|---------:|---------:|---------:|---------------|
| `stress.margin_mv`            | -339.7   | -295.5   | -350.5   | at least 0 mV |
| `stress.peak_margin_mv`       | -537.4   | -332.8   | -469.7   |               |
| `stress.soa_card_margin_mv`   | -1970.1  | -1677.8  | -1977.0  |               |
| `stress.junction_margin_mv`   | -922.4   | -845.1   | -834.7   | at least 0 mV |

The bench names each device over its rating with its worst pair. The table below gives them at tt from the same run, with the extracted devices matched to the device table on model and nets. At ss_hot 8 devices are over, led by MR at 3.596 V, and at ff_hot the same 21 as at tt, led by MD2 at 3.651 V and MR at 3.650 V.

| Device        | Pair          | Nets       | Level (V) | Time (ns) |
|---------------|---------------|------------|----------:|----------:|
| MD2P, MD2N    | VGD           | CKE to CKD |     3.640 |    2450.3 |
| MR, MC        | VDS, VGD      | G to N1    |     3.620 |    1900.2 |
| MS, MBT       | VGB, VGS      | G to BW    |     3.591 |     552.4 |
| MD1P          | VDS           | CKE to VDD |     3.570 |    2750.3 |
| MD1N          | VDS           | CKE to VSS |     3.521 |    1800.2 |
| MP, MCH       | VDS, VGD      | G to CT    |     3.495 |      50.4 |
| MNL           | VGD           | CKD to N1  |     3.491 |    3150.3 |
| MWA           | VGD           | G to NW    |     3.455 |    1950.3 |
| MBH           | VGD           | CKD to BW  |     3.439 |    1750.5 |
| MX            | VGD           | G to X     |     3.390 |     550.1 |
| MK            | VDS           | X to CB    |     3.387 |    1350.1 |
| MB            | VGS           | G to VIN   |     3.351 |     150.3 |
| MINP          | VDS           | VDD to CKB |     3.343 |    3600.0 |
| MINN, MN, MCB | VDS, VGD, VGS | CKB to VSS |     3.340 |    1050.0 |
| MXP           | VGD           | CLK to X   |     3.301 |     325.0 |

Four mechanisms remain. At the hold edge MN pulls N1 down while G is still high, so MR and MC see up to 3.65 V between G and N1, and the n+ of N1 stands 1.22 V forward inside the CB well, which sets the junction figure at every corner. At the track edge G now rises ahead of BW, which the small MBT lifts more slowly, and MS and MBT see 3.60 V from G to BW. CKE still swings up to 0.29 V past the rails, and MD2 sees 3.65 V between CKE and CKD. CKB, X and the other nodes that a clock edge drives overshoot the rails by 40 mV to 100 mV, and at a supply of 3.3 V that alone puts a device over the rating, as section 5.6 shows.

### 5.5 Attempts on the stress row

The cell as first drawn read -990 mV, -574 mV and -879 mV at tt, ss_hot and ff_hot. The table below gives each attempt on it, in order, from a copy of the project with the change named. Each row comes from `signoff sim signoff/bootstrap_switch.toml stress --samples 0` and `signoff sim signoff/bootstrap_switch.toml sfdr --samples 0` after `make netlist layout klayout-lvs` on that copy. Attempts 3 and 4 were taken back. Attempt 6 follows the independent review of attempt 5 (Design review of the bootstrapped switch, section 5), and the committed cell is attempt 6.

| Attempt | Change                                         | Stress tt / ss_hot / ff_hot (mV) | Junction tt / ss_hot / ff_hot (mV) | SFDR tt / ss_hot / ff_hot (dB) |
|--------:|------------------------------------------------|---------------------------------:|-----------------------------------:|-------------------------------:|
|       1 | MD1 and MD2 at L = 1 um in place of 4 um       | -1011 / -594 / -769              | -925 / -849 / -837                 | 76.08 / 75.28 / 78.09          |
|       2 | and MWA gated by G in place of CT              | -626 / -427 / -539               | -925 / -849 / -837                 | 75.61 / 76.08 / 79.41          |
|       3 | and MN at 10 um in place of 30 um              | -743 / -512 / -649               | -562 / -574 / -500                 | 70.17 / 69.86 / 68.36          |
|       4 | MN at 30 um, gated by CKD in place of CKB      | -403 / -116 / -423               | -547 / -434 / -508                 | 47.88 / 41.61 / 45.05          |
|       5 | MN on CKB, and MNL of 10 um on CKD beside it   | -340 / -303 / -358               | -922 / -844 / -834                 | 76.70 / 76.88 / 80.32          |
|       6 | and MBT at 0.5 um, MWB at 4 um                 | -340 / -296 / -351               | -922 / -845 / -835                 | 75.19 / 77.19 / 80.39          |

Attempt 1 cut the swing of CKE from 0.9 V to 0.3 V past the rails. Attempt 2 ended the hold phase in which NW floated at 3.7 V under a gate at VSS. Attempts 3 and 4 show that G undershoots at the track edge because MN releases its channel charge onto N1 while MR still joins N1 to G. A smaller or later MN removes the undershoot and most of the forward bias of N1, but it slows the fall of G at the hold edge, and the SFDR row fails. Attempt 5 keeps MN for the hold edge and holds N1 with MNL until X has fallen. The review found that in attempt 5 the faster delay let MBH release BW while G rose, so that MBT lifted BW up to 0.77 V above VOUT at the track edge, a junction that the junction figure hid behind the worse one of N1. Attempt 6 cuts MBT to 0.5 um, which brings BW over VOUT down to 0.03 V on the extracted cell, and widens MWB as the review proposed. The review also proposed the delay inverters at the rated minimum lengths. With them the stress figures were -331 mV, -306 mV and -371 mV, but the layout broke the Metal2 spacing rule M2.b beside MD1N, so the inverters stay at 1 um. A capacitor of 36 um2 on CKE was tried as a sixth attempt, but its top plate did not reach the CKE bus in the layout, so it was not simulated.

### 5.6 Overshoot at the rated supply

`benches/inverter_overshoot.sp` drives the clock inverter of the cell, MINP and MINN with 150 fF of load, at tt and 3.3 V, with input edges from 0.2 ns to 4 ns. It is run in ngspice in a folder that holds the kit's `.spiceinit`, with PDK=ihp-sg13g2 and SPICE_USERINIT_DIR set to that folder. The table below gives how far the output stands past each rail.

| Input edge (ns) | Above VDD (mV) | Below VSS (mV) |
|----------------:|---------------:|---------------:|
|             0.2 |           89.3 |           62.4 |
|             0.5 |           50.0 |           29.5 |
|             1   |           28.7 |           15.1 |
|             2   |           14.9 |            7.4 |
|             4   |            7.4 |            3.5 |

The overshoot is the input edge coupled through the gate-drain capacitance of the inverter, against the on-resistance that holds its output. The capacitance grows with the width and the on-resistance falls with it, so the overshoot does not fall with size, only with a slower edge. In a run of the same deck with two measurements added, the output stood above 3.302 V for 113 ps at the 0.2 ns edge and for 920 ps at the 4 ns edge, so the 50 ps filter never removes it. Every CMOS stage that switches at a supply of 3.3 V therefore puts the off device of the pair past 3.3 V from drain to source. The stress row cannot be met at tt and ff_hot by a cell that has a clock inverter at the rated supply. The best figure it can reach there is set by its fastest clock node, about -40 mV for CKB in the committed cell. At ss_hot, with 3.0 V of supply, the overshoot leaves about 200 mV of margin, and the row stays open to a mended topology.

### 5.7 Crossings of the stress bench

The stress bench was run once outside CI at four crossings of the locked corners. Each run used the extracted netlist of attempt 5 of section 5.5, at commit af934e4, and a header written for the crossing, with `opahold stress` called directly and the signoff variables set by hand. At -40 C the operating point at ss and tt did not converge in the model of the CB well's isolbox. Those two runs had `rshunt=1e12` added to the options, which puts 1 pS from every node to ground, and the other two ran without it. The table below gives the results. Every crossing misses the row, as the locked corners do.

| MOS | MIM | Supply (V) | Temperature (C) | `margin_mv` | `junction_margin_mv` | Worst pair                |
|-----|-----|-----------:|----------------:|------------:|---------------------:|---------------------------|
| ss  | wcs |        3.0 |             -40 |      -330.1 |              -1044.5 | MR, G to N1 at hold edge  |
| ff  | wcs |        3.0 |             125 |      -265.0 |               -882.5 | MR, G to N1 at hold edge  |
| ff  | bcs |        3.3 |             -40 |      -306.2 |               -934.9 | MD2, CKE to CKD           |
| tt  | typ |        3.3 |             -40 |      -315.7 |               -964.2 | MD2, CKE to CKD           |

### 5.8 Power-up

The power_up bench starts from every node at zero. VDD ramps to the corner's supply in 1 us, VIN stands at 3.2 V, and CLK swings between VSS and VDD from t = 0, so its high level follows the ramp. `opahold power-up` runs the bench on the extracted cell with its wells and prints the figures in the table below. It takes the junction margin as the stress check does, over the whole run. It takes each held value as VOUT 1 ns before the track edge that ends the hold, and it fails when VOUT stands within 1 V of VIN at the first track edge, since such a run could not show the start of the bootstrap.

| Figure                  | Meaning                                                                                  |
|-------------------------|------------------------------------------------------------------------------------------|
| `first_sample_error_mv` | the first held value of a hold that starts after VDD has settled within 1 mV, against the held value ten periods later |
| `junction_margin_mv`    | 300 mV less the largest forward bias of any junction from t = 0, excursions of 50 ps or longer |
| `first_track_gap_v`     | VIN less VOUT at the first track edge                                                    |
| `margin_mv`             | the stress margin of section 5.4 over the same run, which gates nothing here             |

With both rings on VDD no run of the bench finished. At tt on the cell of commit 19dbc11 ngspice stopped at 407.6 ns with a time step too small in the isolbox, while BW and CB stood 0.75 V and 0.95 V over their rings. Each p-well follows VIN in track, and VIN at 3.2 V stood above the supply during the ramp. The rings therefore moved to CT, which is VDD in hold and VIN plus the boost in track, so that neither p-well stands over its ring. A schematic run of the same bench showed the p-wells at most 20 mV forward with the rings on CT. With the rings there, the operating point at tt no longer converged in the isolbox of the CB well, and every simulation now carries `rshunt=1e12`, which puts 1 pS from every node to ground.

The table below gives the figures of the sign-off run of section 5.3. One run at tt took 48 s of wall time on one core at commit 708298f, in `taskset -c 5 signoff sim signoff/bootstrap_switch.toml power_up --corner tt --samples 0`. VOUT stood 3.19 V from VIN at the first track edge at every corner.

| Figure                  | tt      | ss_hot  | ff_hot  | Row             |
|-------------------------|--------:|--------:|--------:|-----------------|
| `first_sample_error_mv` | 1.019   | 0.835   | 0.966   | at most 0.19 mV |
| `junction_margin_mv`    | -1034.5 | -971.6  | -1039.6 | at least 0 mV   |

Both rows are missed. The first hold after the ramp starts at 1000.1 ns, but CBOOT was charged for it in the hold that ended at 950 ns, when VDD stood at 3.135 V. At tt the gate of MS stood 2.578 V over VIN at the end of that track phase, against 2.710 V from the next period on, and the hold step of MS follows the gate overdrive by about 8 mV per volt (12 um times 0.6 um times 4.7 fF/um2, half of the charge on 2 pF). The 0.13 V of missing boost gives the 1.0 mV of the figure. The held value of the next hold, from 1100 ns, already equals that of the hold ten periods later to the microvolt, so the bootstrap starts within one period once VDD has settled. Meeting the row would need a hold step that does not follow the boost, which the cell has no means for.

The worst junction is the CB well over the n+ of X, the drains of MK and MX, 1.34 V forward at tt at the hold edge at 0.4 us. There MXP lifts X to VDD, still about 1.3 V, while CB stands at VIN until G has fallen. At a supply above VIN this junction stays reverse-biased. In a schematic run at tt, MX of 4 um by 0.6 um in place of 1 um by 2 um cut the forward bias to 0.87 V. That change was not taken, since it falls short of the row, and a stronger MX would work against MXP at every hold edge, which was not simulated. Both rows stay in `signoff/pending` with these figures.

The bench was also run once outside CI at crossings of the locked corners, on the extracted netlist of the tt run above, with a header written for each crossing and `opahold power-up` called directly with the signoff variables set by hand. Every run finished, and the table below gives the results. Each crossing misses both rows, as the locked corners do.

| MOS | MIM and resistor | Supply (V) | Temperature (C) | `first_sample_error_mv` | `junction_margin_mv` | Worst junction        |
|-----|------------------|-----------:|----------------:|------------------------:|---------------------:|-----------------------|
| ss  | wcs              |        3.0 |             -40 |                   0.850 |              -1070.7 | CB over N1 at 0.8 us  |
| ss  | bcs              |        3.0 |             125 |                   0.956 |               -956.4 | CB over X at 0.5 us   |
| ff  | wcs              |        3.0 |             125 |                   0.878 |              -1023.1 | CB over X at 0.5 us   |
| ff  | wcs              |        3.3 |             125 |                   0.966 |              -1039.6 | CB over X at 0.4 us   |
| ff  | bcs              |        3.3 |             -40 |                   1.120 |              -1093.3 | CB over X at 0.4 us   |
| tt  | typ              |        3.3 |             -40 |                   1.014 |              -1082.5 | CB over N1 at 0.7 us  |

The planted fault that puts the n-well of the charger MCH on CT (`tests/faults/charger_well_on_ct.patch`) cannot turn a met row into a failed one while both junction rows are missed, so it is not entered as a fault. On a patched copy the power_up bench read -1039.0 mV at ff_hot, with the same worst junction.

### 5.9 Wire resistance

Since commit 9d570fb the sign-off extracts the cell with wire resistance as well as capacitance, through `parasitics = "rc"` on the cell in `signoff/bootstrap_switch.toml`. The extraction keeps the 200.0 fF of wiring capacitance and adds 247 resistors, and each device terminal then sits on a piece of its net that Magic names NET__*. The stress check now counts a bulk on a piece of a p-well or of the substrate as lying in it, and writes every port of the cell to its waveform, which the power-up figure reads (commit 5d4ccb2). Before that change the stress and power_up benches stopped at every corner in the run at commit 9d570fb.

The table below sets each figure of the specification from two whole runs of `signoff run signoff/bootstrap_switch.toml -j 3`, the first with capacitance only on the tree of commit 3d0f272 and the second with resistance and capacitance at commit db4ad2f. The mismatch rows give the range over their 20 samples at tt.

| Row                         | Corner | C only, `signoff run signoff/bootstrap_switch.toml -j 3` at 3d0f272 | R and C, `signoff run signoff/bootstrap_switch.toml -j 3` at db4ad2f | Limit           | Status, C only / R and C |
|-----------------------------|--------|--------------------------------------------------------------------:|---------------------------------------------------------------------:|-----------------|--------------------------|
| sfdr (dB)                   | tt     |                                                               73.71 |                                                                72.24 | at least 72 dB  | met / met                |
|                             | ss_hot |                                                               74.49 |                                                                70.28 |                 | met / missed             |
|                             | ff_hot |                                                               73.79 |                                                                71.17 |                 | met / missed             |
| sfdr_mc (dB)                | tt     |                                                      73.64 to 73.77 |                                                       72.20 to 72.32 | at least 72 dB  | met / met                |
| ron_spread (%)              | tt     |                                                                3.91 |                                                                 3.32 | at most 10 %    | met / met                |
|                             | ss_hot |                                                                4.38 |                                                                 3.98 |                 | met / met                |
|                             | ff_hot |                                                                4.87 |                                                                 4.27 |                 | met / met                |
| ron_spread_mc (%)           | tt     |                                                        3.89 to 3.97 |                                                         3.30 to 3.36 | at most 10 %    | met / met                |
| settling (ns)               | tt     |                                                                5.79 |                                                                 6.31 | at most 20 ns   | met / met                |
|                             | ss_hot |                                                                9.97 |                                                                10.56 |                 | met / met                |
|                             | ff_hot |                                                                7.55 |                                                                 8.14 |                 | met / met                |
| stress (mV)                 | tt     |                                                              -339.7 |                                                               -374.2 | at least 0 mV   | missed / missed          |
|                             | ss_hot |                                                              -261.0 |                                                               -451.0 |                 | missed / missed          |
|                             | ff_hot |                                                              -350.7 |                                                               -441.2 |                 | missed / missed          |
| junction_bias (mV)          | tt     |                                                              -872.0 |                                                               -683.0 | at least 0 mV   | missed / missed          |
|                             | ss_hot |                                                              -800.5 |                                                               -622.1 |                 | missed / missed          |
|                             | ff_hot |                                                              -784.9 |                                                               -586.2 |                 | missed / missed          |
| junction_bias_power_up (mV) | tt     |                                                             -1034.5 |                                                               -835.8 | at least 0 mV   | missed / missed          |
|                             | ss_hot |                                                              -971.6 |                                                               -740.3 |                 | missed / missed          |
|                             | ff_hot |                                                             -1039.6 |                                                               -785.6 |                 | missed / missed          |
| power_up (mV)               | tt     |                                                               1.019 |                                                                1.051 | at most 0.19 mV | missed / missed          |
|                             | ss_hot |                                                               0.835 |                                                                0.856 |                 | missed / missed          |
|                             | ff_hot |                                                               0.966 |                                                                0.994 |                 | missed / missed          |
| area (um2)                  | all    |                                                                6172 |                                                                 6172 | at most 15000   | met / met                |
| Verdict                     |        |                                                        SIGNOFF OPEN |                                                         SIGNOFF OPEN |                 |                          |

The ripple, ripple_async, stress_ripple and droop rows had no bench yet and were measured in neither run. Sections 5.10 to 5.12 give them with wire resistance. The stretch row sfdr_80 holds the sfdr figure to 80 dB and is missed in both.

Only the sfdr row changes from met to missed, at ss_hot and ff_hot, and it stands in `signoff/pending` with these figures. Its largest spur is the second harmonic at every corner, the mark of the hold edge. The extraction puts 46 ohm of wire between the gates of MS and the drains of MR, 28 ohm on N1 between MR and MN and 12 ohm between the sources of MN and VSS, all in the path that pulls G down at the hold edge. It also puts 12.8 ohm between VIN and MS and 14.5 ohm between VOUT and MS, which accounts for the rise of the mean Ron at tt from 172.0 ohm to 199.2 ohm and for the lower Ron spread. A later set of runs, below, found that none of these sets the loss. The mismatch row sfdr_mc keeps 0.2 dB of margin. With the sfdr row missed on the cell itself, the planted fault `cboot_quarter_sfdr` can no longer turn a pass into a fail, and it stands in `signoff/pending` too. The fault `cboot_quarter_ron` still catches the quarter CBOOT, with a Ron spread of 10.17% to 12.78% over the three corners.

The sfdr deck at ss_hot was run in ngspice with the header of the sign-off run at commit 9d570fb on its extracted netlist, once as extracted and once with the wire resistors of one group of nets set to 1 mohm. The table below gives the results.

| Resistors set to 1 mohm                                        | `sfdr_db` at ss_hot |
|----------------------------------------------------------------|--------------------:|
| none                                                           |               70.28 |
| the 30 of CB                                                   |               73.28 |
| the 7 of BW                                                    |               70.18 |
| the 87 of VSS                                                  |               70.72 |
| the 25 of VDD                                                  |               70.25 |
| the 98 of G, CT, X, N1, NW, VIN, VOUT and the clocks           |               70.68 |
| those of CB, BW, VSS and VDD together                          |               73.89 |

Only the resistors of CB bring the figure back. The largest of them lie in the p-well of the CB isolbox, which Magic's rules give 3 kohm a square, between the one tap of the well at its left edge and the bulks of the devices in it, 11.7 kohm to the bulk of the first finger of MB. MB joins CB to VIN in track, so the likely mechanism is a bulk of MB that lags CB and makes the boost depend on the input. A tap of the well's full height beside MB, in place of the tap of 4 um, read 70.29 dB at ss_hot in `signoff sim signoff/bootstrap_switch.toml sfdr --samples 0` on a copy of commit d32a3f9 with wire resistance, and the extraction gave the same 11.7 kohm. Taps between the fingers of MB, in a wider isolbox, are the change that this points to. They were not drawn, since the next cell redraws this part.

The run with capacitance only repeats the figures of sections 5.3, 5.8 and 7 to the last digit. The extraction with wire resistance does not repeat itself, even on one and the same GDS. The layout of commit 7bdbc56 was built once with `make layout` and copied into five copies of the tree. Each copy ran the four runs of the table below in turn, each with `signoff sim signoff/bootstrap_switch.toml BENCH --corner CORNER --samples 0 -j 1`, which extracts the cell anew in every run, and the five copies ran side by side. The 20 extractions gave two netlists, A in 12 runs and B in 8. Both hold the same 37 devices, 247 resistors and 281 capacitors with the same values, but 35 lines differ. In B, 12 device terminals, 12 resistors and 11 capacitors sit on other pieces of VIN, N1, VDD, CKB, CKE and G, so part of the wiring capacitance and of the device terminals hangs at other points of those nets' resistor trees. Each netlist gave the same figure in every run that had it. The table below gives the figure of each run with its netlist, and the spread, the largest figure less the smallest.

| Row                         | Corner | Run 1          | Run 2          | Run 3          | Run 4          | Run 5          | Spread   |
|-----------------------------|--------|---------------:|---------------:|---------------:|---------------:|---------------:|---------:|
| sfdr (dB)                   | ss_hot |   70.291 (A)   |   70.288 (B)   |   70.291 (A)   |   70.291 (A)   |   70.288 (B)   |    0.003 |
| stress (mV)                 | ss_hot |  -450.36 (A)   |  -449.53 (B)   |  -450.36 (A)   |  -450.36 (A)   |  -450.36 (A)   |     0.83 |
| junction_bias (mV)          | ss_hot |  -621.57 (A)   |  -620.84 (B)   |  -621.57 (A)   |  -621.57 (A)   |  -621.57 (A)   |     0.73 |
| power_up (mV)               | ss_hot |   0.8566 (B)   |   0.8591 (A)   |   0.8591 (A)   |   0.8591 (A)   |   0.8591 (A)   |   0.0025 |
| junction_bias_power_up (mV) | ss_hot |   -740.3 (B)   |   -740.3 (A)   |   -740.3 (A)   |   -740.3 (A)   |   -740.3 (A)   |      0.0 |
| sfdr (dB)                   | tt     |   72.285 (A)   |   72.244 (B)   |   72.285 (A)   |   72.285 (A)   |   72.244 (B)   |    0.041 |

A run took 34 s to 40 s for sfdr, 63 s to 65 s for stress and 93 s to 100 s for power_up, extraction included, on one core each. The sign-off runs on layouts drawn anew spread wider. The CI runs at commits 729f5f3, 04307f9, d6dadb5 and 7bdbc56, whose layouts differ only in the time stamps of the GDS, read 70.243 dB and 70.279 dB for sfdr and -448.8 mV and -467.2 mV for stress at ss_hot, figures that neither A nor B gives, and 72.245 dB and 72.268 dB for sfdr at tt. The review of the benches also found three netlists in five runs of `signoff extract signoff/bootstrap_switch.toml bootstrap_switch` on one GDS of commit 7bdbc56. The spread of the table is therefore a lower bound. Over every run seen, the sfdr figure spans 0.048 dB at ss_hot (70.243 dB to 70.291 dB) and 0.041 dB at tt (72.244 dB to 72.285 dB), and the stress figure 18.4 mV at ss_hot (-448.8 mV to -467.2 mV).

Every figure of the sign-off with wire resistance comes from one extraction and carries this spread. The measured spread stands in for the repeatability that signoff does not give, and the pending row `opahold:switch:rc_repeatability` states it. No met row has a margin smaller than the spread seen. The sfdr row at tt keeps at least 0.24 dB in the runs of the table, and the mismatch row sfdr_mc 0.20 dB at its lowest sample in the run at db4ad2f above, against 0.041 dB. The missed rows sfdr at ss_hot, stress, junction_bias, power_up and junction_bias_power_up miss by far more than their spread. Candidate c76 of section 5.13 keeps 12.1 mV of stress margin at tt on its schematic, less than the 18.4 mV by which the stress figure of the drawn cell moved between extractions, so a drawn c76 may meet its stress row in one extraction and miss it in the next.

The run with capacitance only took 11 min 38 s of wall time and the run with resistance and capacitance 22 min 9 s, both with `-j 3`, three simulations at a time, on a machine shared with other work. The spec group took 524 s and 992 s, and the planted faults 173 s and 335 s.

### 5.10 Supply ripple

The ripple bench applies the stimulus of the sfdr bench three times at one DC level of the supply. The first run has no ripple and is the reference. The second adds 50 mV at 10 MHz, locked to the clock, and the third adds 50 mV at 10.46875 MHz, three FFT bins off, which makes 67 whole cycles in the record and lands in bin 3. The DC level is 3.25 V at tt and ff_hot and 3.05 V at ss_hot, so that VDD never leaves the supply range of 3.0 V to 3.3 V. The ripple peaks at the end of each hold phase, where CBOOT takes its charge, so the locked run gives the largest boost. `opahold ripple` runs the bench on the extracted cell with its wells and takes the stress check on both runs with ripple.

The table below gives the figures of the sign-off run at commit c10b2d5.

| Figure                       | tt      | ss_hot  | ff_hot  | Row           |
|------------------------------|--------:|--------:|--------:|---------------|
| `ripple.reference_sfdr_db`   | 72.22   | 70.54   | 71.00   |               |
| `ripple.locked_sfdr_db`      | 72.24   | 71.03   | 71.27   |               |
| `ripple.async_sfdr_db`       | 72.22   | 70.56   | 71.01   |               |
| `ripple.async_alias_dbc`     | -74.32  | -75.20  | -74.56  |               |
| `ripple.drop_margin_db`      | 3.03    | 3.48    | 3.27    | at least 0 dB |
| `ripple.drop_margin_async_db`| 3.01    | 3.01    | 3.01    | at least 0 dB |
| `ripple.stress_margin_mv`    | -432.9  | -532.6  | -501.2  | at least 0 mV |

The ripple and ripple_async rows are met at every corner. Locked to the clock, the ripple aliases to DC and raises the SFDR a little, since the boost it adds is the same in every sample. Three bins off, it lands 74 dB to 75 dB below the carrier, 2 dB to 5 dB under the second harmonic of the hold edge, so the largest spur stays in bin 2 and the SFDR does not move. The spur that the Design review of the architecture estimated for a 40 um switch at -72 dBc lies at -74.3 dBc for the 12 um switch at tt.

The stress_ripple row is missed. The worst pair in every ripple run is that of MC from G to N1 at the hold edge, 3.73 V at tt and 3.83 V at ss_hot, against 3.3 V. It is the mechanism of section 5.4, and the ripple adds 59 mV, 82 mV and 60 mV to the stress bench's own figures of the same run, -374.2 mV, -451.0 mV and -441.2 mV.

The bench steps at most 0.2 ns, as the sfdr bench does, and solves with KLU (README, section 6). At tt on the extracted cell of commit 0a1b6ab, `signoff sim signoff/bootstrap_switch.toml ripple --corner tt --samples 0` read a stress margin of -435.5 mV and drop margins of 3.033 dB and 2.999 dB in 157 s on two cores for its three runs. The sign-off run at commit c10b2d5, with 0.1 ns and the default solver, read -432.9 mV, 3.028 dB and 3.007 dB, and a run at commit 27411c0 with 0.05 ns read -434.3 mV, 3.049 dB and 3.013 dB.

### 5.11 Droop

The droop bench lets VOUT track 0.1 V until the hold edge at 200 ns, then ramps VIN to 3.2 V from 210 ns to 240 ns, within the same hold. `opahold droop` takes the change of VOUT from 8 ns after the hold edge to 1 ns before the next track edge. The table below gives the figures of the sign-off run at commit c10b2d5.

| Figure          | tt     | ss_hot | ff_hot | Row             |
|-----------------|-------:|-------:|-------:|-----------------|
| `droop.droop_mv`| 0.0123 | 0.0099 | 0.0114 | at most 0.19 mV |

The row is met at every corner with a margin of 15 times. The extracted netlist of that run holds 8.09 aF between the pieces of VIN and of VOUT, from the strips of MS under their shield. By hand, 3.1 V times 8.09 aF over the 2.0 pF of Cs at tt gives 12.5 uV, against the 12.3 uV that the bench read. At ss_hot and ff_hot Cs is 10% larger at the wcs corner, which gives 11.4 uV by hand against 9.9 uV and 11.4 uV, so the leakage of the off switch at 125 C moves the held value by 1.5 uV at most over the 41 ns.

### 5.12 Hold step and feedthrough

The hold bench sets each of the eight input levels from 0.1 V to 3.2 V and then mid-scale in the middle of a hold, and tracks each in the next track phase. `opahold hold` takes the hold step at each edge as VOUT 20 ns after it less VOUT 1 ns before it. It runs the bench at the corner's supply and at a supply 100 mV away inside the supply range, and takes the change of the mid-scale step per volt of supply. The feedthrough bench tracks mid-scale once and keeps the clock low while the full-scale sine of the sfdr bench runs for 16 cycles. The command fits a sine to VIN and to VOUT over the last 15 cycles. The table below gives the figures of the sign-off run at commit c10b2d5.

| Figure                          | tt      | ss_hot  | ff_hot  | Row              |
|---------------------------------|--------:|--------:|--------:|------------------|
| `hold.feedthrough_rejection_db` | 107.85  | 108.57  | 108.66  | at least 78 dB, stretch |
| `hold.pedestal_spread_mv`       | 4.52    | 4.54    | 3.89    | at most 0.38 mV, stretch |
| `hold.pedestal_mv`              | -22.05  | -17.84  | -21.09  |                  |
| `hold.pedestal_per_volt_mv`     | -6.66   | -5.93   | -6.35   |                  |

The feedthrough row is met by 30 dB. The same 8.09 aF against the 2.0 pF of Cs gives 107.9 dB by hand at tt.

The pedestal row is missed at every corner. The step grows from -19.5 mV at 0.1 V to -24.1 mV at 3.2 V at tt, monotonically over the eight levels, and the spread is 12 times the row. The gate voltage of MS in track falls with the input, as section 4.3 gives, so the channel charge would fall too. The step instead grows with the input, so it is likely set by the timing of the hold edge and by the bulk and junction charge that changes with the input, not by the channel charge alone. The stretch row gates nothing, and signoff prints its miss as a note.

The hold step is held against the channel charge of MS at tt and 0.1 V. In track the gate stands 2.993 V over the source, in a run of the droop deck with the gate written, on the netlist extracted with capacitance only at commit 3d0f272. An ngspice operating point of the kit's model of MS, 12 um by 0.6 um in two fingers, gives a threshold of 0.656 V there, and the model card gives an oxide of 7.43 nm, 4.65 fF/um2, and an overlap of 0.054 um a side. The channel of 12 um by 0.492 um then holds 27.5 fF times 2.34 V, 64.2 fC. Half of it on 2.0 pF is 16.0 mV, and the overlap of 3.0 fF on the drain side, swept by the last 0.76 V of the gate's fall after MS has opened, adds 1.1 mV. The hand figure of -17.2 mV stands against the -19.5 mV that the bench read, a ratio of 0.88. The same model gives the change per volt of supply as half of 27.5 fF over 2 pF times the 0.89 of the supply step that reaches the gate through CBOOT, -6.1 mV/V, against -6.66 mV/V.

The hold step per volt of supply is the figure that the power_up and ripple_async rows depend on. The power_up row allows 1.15 mV/V (Design review of the architecture, finding R15), and this cell, which has no charge that cancels the step, reads 5 to 6 times that.

### 5.13 Cell on an inner supply

Section 5.6 shows that a stage switching at a supply of 3.3 V overshoots its rails and puts a device past the rating. That holds for stages at the full supply only. Opahold architecture, section 6.3, sets the rules for a cell in which only an inner supply VDDI touches VDD. This section gives a schematic study of such a cell and a first trial of its layout. The candidate is `study/inner_supply_c76.toml`, in the form of the device table, with the isolboxes at the sizes its layout needs. The drawn cell is still that of section 3.

Only the devices of an inner supply VDDI touch VDD. MIS feeds VDDI from VDD with its gate on the bias VL of MLP and MLN, and MIK draws a bias current from VDDI, so that VDDI stays a fixed drop below VDD also when the clock stops. CDEC decouples VDDI inside the cell. MIU conducts only while VDDI stands more than a threshold below VDD, and so starts VDDI at the beginning of a supply ramp. Every other stage runs from VDDI.

CLK enters on the drain of MCK, whose gate is on VDDI, and MAP, MAN and the keeper MKP restore the level as CKI and CKN. The inverters MD1 to MD4 and the gate MG make the kick clock KX, which is high in hold, and the delayed clock CKD, which rises a few ns after KX and falls with it.

In hold, MCR and MCB hold the bottom plate CB of the bootstrap capacitor CBOOT at VSS, and the charger MCH fills CBOOT from VDDI through the top plate CT. The gate G of MS is held on CB through MJ, and MBH holds the bulk BW of MS at VSS.

The gate G is driven by a latch between CT and CB. MP and MJ drive G from the node X, and MX and MXC drive X from G. At the track edge CKD falls first, and KX then kicks X down through the MIM CKX. MP joins CT to G, MB joins CB to VIN, and G rises to VIN plus the stored voltage. MBT, gated by G, ties BW to VIN, so that the threshold of MS does not follow the input.

The hold edge has two steps. KX kicks X up, MP turns off and MJ joins G to CB, so that MS opens with G near VIN and at a moment that does not follow the input. A few ns later CKD pulls CB to VSS through the relief device MCR and MCB, G follows CB down, and MBH releases BW to VSS.

X must follow CB and CT when they jump by the input, yet a strong follower would undo the kick. MX2 and MXC2 therefore hold X to CB or CT only for a few ns after each flip. Their gates PT and PH come from a small logic on CT and CB. PT is high for a few ns after the track edge, from G and a copy of it delayed by MA2 and CA2. PH is low from the kick of the hold edge until that delayed copy falls, so that MXC2 holds X to CT while it is kicked.

The n-well NW of the charger stands at the higher of VDDI and CT. MWA and MWC in series, gated by G and the delayed copy A2, tie it to VDDI once CT has fallen in hold, and MWB ties it to CT in track.

The hold step of MS follows the voltage stored on CBOOT. CRQ takes VDDI through MRC in the same hold as CBOOT and is released at the same track edge. A few ns after the next hold edge MRQ shares its charge onto R, the bottom plate of CRC, whose top plate is VOUT. The step on VOUT thus follows the boost stored for that very sample and cancels the part of the hold step that follows it. R then stays still through the hold, and MRZ holds it at VSS in track.

Until VDDI passes about 2 V the latch cannot flip reliably, so the devices MU hold the cell in hold. MUN turns on once VDDI passes two nmos thresholds and overcomes the weak pull-up MUP, at 1.8 V to 2.3 V over the corners. Until then MUC holds CKN high, while CKI still follows the clock. MUQ and MUS, driven by CKI and its inverse UK, let MUP and MUN act in hold phases only, so that the release comes in a hold and the first track is a whole one. MUH keeps the release once taken. It is weaker than MUP, so that a release taken at a low VDDI in the first part of the ramp is undone.

While the supply ramps, an input already present lifts G through the overlaps of MS and MB. CGB, a MIM from G to CB, holds G near CB then. In track it sees only the boost, as CBOOT does.

No stage switches at the full supply, no gate is driven from a node that can reach VDD while its channel or bulk stands at VSS, and no device between G and VSS sees the full height of G. The drop of VDDI below VDD is sized against the largest excess of any terminal pair of the VDDI domain over VDDI, and the stress bench prints both.

MS and MBT sit in the isolated p-well BW, and every nmos whose source follows CB sits in the isolated p-well CB. The rings of both isolboxes sit on CT, which is VDDI in hold and VIN plus the boost in track, so that neither p-well stands above its ring, also while the supply ramps under a high input. MP, MXC, MXC2 and the pull-up of PH sit in the n-well NW, and the other pmos of the latch and its logic in the n-well CT. A p+ node of G or X thus never stands above its n-well while CBOOT has no charge yet.

MCR is the stress-limiting device. Its gate is on VDDI, so it keeps the drain of MCB under VDDI less a threshold however high CB stands when G lands on it at the hold edge. A short across MCR would put CB on the drain of MCB.

The figures of c76 come from `make study CANDIDATE=blocks/bootstrap_switch/study/inner_supply_c76.toml BENCH="sfdr ron settle stress power_up ripple droop hold" CORNER=CORNER JOBS=1` (README, section 13) at commit 9da30c2, run at the three corners at once. The table below gives them with the wells of the isolboxes.

| Row or figure                 |      tt |  ss_hot |  ff_hot | Limit                    |
|-------------------------------|--------:|--------:|--------:|--------------------------|
| sfdr (dB)                     |   75.93 |   74.41 |   74.30 | at least 72 dB           |
| ron_spread (%)                |    1.88 |    2.88 |    1.97 | at most 10 %             |
| settling (ns)                 |    9.03 |   16.29 |   11.76 | at most 20 ns            |
| stress (mV)                   |    12.1 |    28.3 |    14.5 | at least 0 mV            |
| junction_bias (mV)            |    55.9 |    92.7 |    77.2 | at least 0 mV            |
| ripple (dB)                   |    3.06 |    3.04 |    3.21 | at least 0 dB            |
| ripple_async (dB)             |    2.32 |    0.89 |    2.50 | at least 0 dB            |
| stress_ripple (mV)            |    13.3 |    28.2 |    16.1 | at least 0 mV            |
| droop (mV)                    |   0.050 |   0.103 |   0.097 | at most 0.19 mV          |
| power_up (mV)                 |   0.163 |   0.064 |   0.149 | at most 0.19 mV          |
| junction_bias_power_up (mV)   |   -37.9 |    42.1 |    83.3 | at least 0 mV            |
| feedthrough (dB)              |  124.81 |  121.63 |  123.37 | at least 78 dB, stretch  |
| pedestal spread (mV)          |    7.28 |    6.63 |    6.56 | at most 0.38 mV, stretch |
| pedestal per volt (mV/V)      |  -0.364 |  -0.062 |  -0.217 |                          |
| drop of VDDI, stress (mV)     |   370.8 |   326.9 |   413.6 |                          |
| excess over VDDI, stress (mV) |   228.5 |   207.3 |   222.8 | below the drop           |

Every row that gates the block is met on the schematic at the three corners but junction_bias_power_up at tt. There the p+ source of MCH and MWA on VDDI stands 0.338 V over the n-well NW at 444 ns, while the supply ramps, VDDI passes 0.65 V and neither MWA, whose gate G the input has lifted by about 0.3 V, nor MWC yet conducts. The worst pair in the stress bench is MBT from VIN to BW, 3.288 V at tt just after the track edge that follows a step of VIN to 3.2 V. The drop of VDDI exceeds the largest excess of a pair of the VDDI domain over VDDI by at least 119 mV at every corner, so the rule of finding R19 holds. The excess comes from KQ over VDDI at the first track edge at tt and ff_hot, and from KXB under VSS at ss_hot.

The candidate was reached in the steps that the table below gives. Each row changes the one above it. The rows up to c31 come from runs made at commit 0a1b6ab with scripts that were not committed, and the rows from c32 to c74 from `opahold study` runs of candidate tables that were not kept. A dash marks a corner or a bench that was not run for that candidate.

| Candidate | Change | Stress tt / ss_hot / ff_hot (mV) | Junction tt / ss_hot / ff_hot (mV) | SFDR tt / ss_hot / ff_hot (dB) | Junction at power-up tt / ss_hot / ff_hot (mV) |
|----------:|--------|----------------------------------|------------------------------------|--------------------------------|-----------------------------------------------|
| c1  | VDDI, clock entry on MCK, two-step hold edge with G joined to CB, kick from KX on X | -2026 / - / - | -1949 / - / - | 79.6 / - / - | - |
| c6  | MJ of 1 um, kick capacitor of 14 um by 14 um, followers of X of 1 um to 2 um | -351 / - / - | -673 / - / - | 63.3 / - / - | - |
| c14 | separate trigger nodes with their own kicks, pulsed from VDDI | -274 / - / - | -578 / - / - | 55.4 / - / - | - |
| c20 | kick on X at both edges, strong followers after each flip from PT and PH | -141 / - / - | -231 / - / - | 74.9 / - / - | - |
| c22 | ring of DIS on VIN, MWA and MWC in series, larger drop of VDDI | -9.3 / -3.3 / - | -143 / -473 / - | 75.5 / - / - | - |
| c25 | smaller MCR and MB, CB released after the kick | 8.8 / 11.3 / 11.8 | -4.0 / -273 / -100 | 73.6 / - / - | - |
| c28 | CBW on BW, MBH of 8 um | 9.0 / 11.8 / 12.1 | 68.6 / 85.4 / 96.5 | 72.3 / 64.0 / 68.1 | - |
| c29 | MIS and MIK four times as strong, MB of 6 um | -221.0 / 14.4 / -156.5 | 71.0 / 98.7 / 101.4 | 75.7 / 72.6 / 73.7 | - |
| c30 | MBT of 1.2 um, CBW of 10 um by 10 um | 9.5 / 15.0 / 12.2 | 70.9 / 98.8 / 101.6 | 76.7 / 75.3 / 75.6 | - |
| c31 | boost replica CRQ and cancelling step on VOUT through CRC | 9.8 / 15.1 / 12.6 | 49.2 / 70.3 / 56.7 | 76.7 / 75.1 / 75.5 | -1042 / -1001 / -1003 |
| c32 | ring of DIS on CT | 11.1 / 16.0 / 13.5 | 9.3 / 22.3 / 10.2 | - | -448 / -658 / -376 |
| c33 | MIU starts VDDI, a first hold until VDDI is good, CGB from G to CB | 13.4 / 29.3 / 14.5 | -64.5 / -112.4 / -79.8 | - | -716 / -564 / -306 |
| c37 | release of the hold in a hold phase only, kept by MUH | 15.7 / 31.2 / 17.0 | -10.5 / 59.9 / 57.5 | - | -216 / -147 / -69 |
| c39 | p+ nodes of G and X in the n-well NW, stack of PT turned | 15.7 / 31.1 / 17.0 | 56.1 / 67.3 / 62.3 | - | -55 / 4 / -37 |
| c48 | PH from X, pull-up of PH in NW, MWA and MWC of 4 um | 12.0 / 30.5 / 15.9 | 57.0 / 67.2 / 62.2 | 73.3 / 73.3 / 71.9 | -34 / 45 / 69 |
| c60 | isolboxes at their drawn sizes, MCB of 3 um, MD3N of 2 um long, CRC of 2.8 um | - | - | 73.4 / - / 71.3 | - |
| c70 | CBOOT of 36 um by 36 um | -41.6 / 24.5 / 9.8 | 52.3 / 67.0 / 64.6 | 76.1 / 75.3 / 74.3 | -35 / 44 / 70 |
| c74 | MIK of 48 um, for a drop of VDDI above the excess | 12.0 / 28.1 / - | 56.0 / -26.0 / - | 75.9 / 74.3 / - | -38 / 42 / - |
| c76 | X starts at 2.5 V, CBOOT and CBL 50 um high | 12.1 / 28.3 / 14.5 | 55.9 / 92.7 / 77.2 | 75.9 / 74.4 / 74.3 | -38 / 42 / 83 |

Candidates c1 to c7 kicked X directly and let X carry the kick capacitor. X must follow CB and CT when they jump by VIN, and followers strong enough for that undid the kick, so one edge or the other failed to flip the latch. Trigger nodes with kicks of their own, in c8 to c17, took the opposite kick at the other edge and lagged the jumps in turn. The followers switched on for a few ns after each flip resolved both. The sfdr row at ss_hot rose from 64.0 dB to 72.6 dB once VDDI was made stiffer and MB wider, and to 75.3 dB once BW followed VIN faster.

An independent review of candidate c28 found ten faults (Design review of the bootstrapped switch, section 6), three of them at power-up. From c32 on, the candidates mend them, and a second review of c76 found all but C8 mended or partly mended and five faults of its own, the worst the junction at power-up (the same document, section 7). The ring of DIS on CT removed the junction of BW over VOUT at power-up, but at ff_hot it cost 2.3 dB of SFDR by itself, in a run of c31 with that one change, since the ring's junction to the substrate loads CT with a charge that follows the input. A CBOOT of 36 um by 36 um in place of 30 um by 30 um won 2.1 dB back at ff_hot. Without a hold until VDDI is good, the latch flipped at a VDDI of 1.5 V to 2 V with too little kick and held the track state through a hold, and MS saw 3.68 V from G to BW at ss_hot in c32. A release in the middle of a track, in a candidate between c33 and c37, left too short a track for the delayed copy A2, the next hold edge failed in the same way with 4.36 V from G to BW, and the release in a hold phase mended it. A larger bias current in MIK raised the drop of VDDI above the excess of finding R19 and took the stress margin at tt from -41.6 mV back to 12.0 mV, since the higher VDDI of c70 had lifted the floating NW to 3.44 V in track at a low input.

Attempts on the junction at power-up at tt were made and not taken. Without MIU, in a change of c44, VDDI started later and faster and the junction read -78.6 mV, and with MIU of 1 um -63.5 mV. With CGB of 7 um by 7 um, in a change of c48, G rose less at the first step of VIN and the junction read -14.8 mV, but the first sample after power-up was off by 0.27 mV, past the power_up row. A device MWE beside MWA, gated by PH, which stands low while the supply ramps, brought the junction of c76 to -7.0 mV but let CT stand 0.32 V over NW at a hold edge in the stress bench.

A layout of c76 drawn from its table by a layout script that takes its groups, buses and MIMs from the table is clean in DRC and LVS and in `make klayout-lvs`, at 12815 um2 (commit 9ef1cb8, where CBOOT and CBL stand 50 um high at the same areas). After extraction with wire resistance the latch does not flip at the track edge at tt: the kick of KX takes X only from 2.84 V to 0.90 V, since the extracted X carries about 26 fF of wiring, so MJ keeps G on CB and the cell stays in hold. A CKX of 10.5 um still failed, and one of 12 um flipped the latch.

Two more steps were made on the extracted cell, each run with `signoff sim signoff/bootstrap_switch.toml BENCH --corner CORNER --samples 0`. A MUH of 4 um long in place of 16 um keeps the release of the hold, which the wiring of UB had undone in the middle of the first track, and a CRC of 3.0 um follows the smaller boost of the first sample (commit f266a81, 12717 um2, where the benches also start with R at 2.0 V). The table below gives the figures of that commit.

| Row                         |     tt | ss_hot | ff_hot | Limit           |
|-----------------------------|-------:|-------:|-------:|-----------------|
| sfdr (dB)                   |  71.20 |  59.91 |  67.51 | at least 72 dB  |
| ron_spread (%)              |   2.08 |   3.90 |   2.27 | at most 10 %    |
| settling (ns)               |  12.24 |  22.29 |  15.36 | at most 20 ns   |
| stress (mV)                 |   34.4 |   51.8 |   43.8 | at least 0 mV   |
| junction_bias (mV)          |   -2.4 |   11.7 |   17.4 | at least 0 mV   |
| ripple (dB)                 |   2.54 |   2.70 |   2.62 | at least 0 dB   |
| ripple_async (dB)           |   2.16 |   3.02 |   3.01 | at least 0 dB   |
| stress_ripple (mV)          |   37.1 |   59.7 |   48.2 | at least 0 mV   |
| droop (mV)                  |  0.361 |  0.386 |  0.259 | at most 0.19 mV |
| power_up (mV)               |  0.023 |  1.389 |  0.009 | at most 0.19 mV |
| junction_bias_power_up (mV) |  -21.3 | -571.9 | -483.9 | at least 0 mV   |

The causes were read from the waveforms. The largest spur is the second harmonic at every corner, the mark of the hold edge that section 5.9 ties to the resistance of the CB well, here 3.9 kohm from CB to the bulk of MB. R floats in hold with 7.1 fF of wiring to VDDI, which dips by about 0.13 V as CBOOT takes its charge, and passes that through CRC to VOUT as droop. At ss_hot the release holds at a VDDI of 1.8 V, G then rises so slowly that PT is still high at the next hold edge, MX2 holds X to CB against the kick, and G meets BW at 4.04 V. NA, between MWA and MWC, floats in track and stands 0.30 V over NW at the hold edge at tt. The hold bench and the planted faults were not run on this cell. Its benches took about 38 core-minutes at the three corners without the mismatch samples, the sfdr bench about 90 s a run, so with the 40 mismatch samples, the hold bench and the faults the sign-off of this cell would take about an hour on the two cores of CI. The drawn cell therefore stays that of section 3.

## 6 Layout

The layout is drawn by `layout/bootstrap_switch.py` from the kit's SG13_dev PCells and written to `build/gds/bootstrap_switch.gds`. It reads every width, length and finger count from `devices.toml`. The devices stand in one row above a channel of Metal3 buses, one for each net, and each terminal drops to its bus on a Metal2 stub. CBOOT and CBL sit at the right end over the channel. One guard ring of substrate ties encloses the whole cell, and every port and inner net is labelled on its bus.

VOUT leaves MS straight upwards on Metal2, away from every other net, and a Metal1 shield on VSS runs over each gate finger of MS between its source and drain strips. The extracted coupling from VIN to VOUT is 0.008 fF, against the 0.12 fF that the droop row allows on 2 pF. In an extraction of the layout before the shield was drawn, the strips of MS alone coupled 0.51 fF.

Magic extracts each isolated p-well as a net of its own, which its LVS compares through the bulk of every device in the well, but it extracts no isolbox. The isolbox instances therefore carry `lvs_ignore` in the netlist that Magic's LVS and the benches read, and `make klayout-lvs` checks them with the kit's KLayout LVS deck instead. The step writes a second netlist in which each isolbox is a diode line. The installed deck does not join the buried layer to its n-well ring, so the step moves the ring terminal of each isolbox onto a net of its own before the deck compares. `rules/lvs_isolbox.py` then reads the deck's database and takes as the ring's net the one net whose shapes reach the ring's region only from inside it, which is the tie of the ring. The step fails unless the deck matches, each isolbox of the schematic is drawn once, and its p-well, ring and substrate lie on the nets that the schematic gives. It writes the drawn area and perimeter of each isolbox to `build/klayout_lvs/isolboxes.toml` for the wells step.

The table below gives the isolboxes that `make klayout-lvs` found in the layout at commit 708298f.

| Isolbox | p-well | Ring | Substrate | Area (um2) | Perimeter (um) |
|---------|--------|------|-----------|-----------:|---------------:|
| DIS     | BW     | CT   | VSS       |        224 |             60 |
| DIB     | CB     | CT   | VSS       |        320 |             72 |

The planted fault `ring_tie_cut` removes the Metal2 stub that ties the ring of DIS to the VDD bus, in the layout only. In the fault run of section 5.3 the deck still matched, since each ring terminal stands on a net of its own, and `make klayout-lvs` stopped with "ring of DIS is tied to no net, the design gives VDD".

## 7 Open items

With wire resistance the sfdr row is missed at ss_hot and ff_hot, by the resistance of the CB well (section 5.9), and with it the planted fault `cboot_quarter_sfdr` can catch nothing. The stress_ripple row is missed at every corner by the mechanisms of the stress row (section 5.10), and the stretch row pedestal by a factor of 10 to 12 (section 5.12). The ripple, ripple_async and droop rows and the stretch row feedthrough are met.

The stress and junction_bias rows are missed at every corner (sections 5.4 to 5.7). At tt and ff_hot no clock inverter at the rated supply can meet the stress row (section 5.6). Candidate c76 on an inner supply (section 5.13) meets both, with every other row that gates the block but junction_bias_power_up at tt, on its schematic, and its first layout misses the sfdr, droop and power_up rows after extraction. Section 5.9 gives both with wire resistance. In the sign-off run of section 5.3, with the rings on CT and capacitance only, the stress row read -339.7 mV, -261.0 mV and -350.7 mV and the junction_bias row -872.0 mV, -800.5 mV and -784.9 mV at tt, ss_hot and ff_hot, the latter led by the CB well over the n+ of N1 at the hold edge. The power_up and junction_bias_power_up rows are missed as section 5.8 gives. The junctions bench below is the characterisation that the stress check now replaces in the junction_bias row. Its table was taken on the cell before the attempts of section 5.5.

The junctions bench clocks the extracted cell, with its wells, with a full-scale sine and prints the largest forward bias of each well junction, read from node voltages after the first two periods. No row reads it yet, so `signoff run` does not run it. The table below gives the junctions that are forward-biased by more than 0.1 V at some corner, each figure from `signoff sim signoff/bootstrap_switch.toml junctions --samples 0` at commit f73134c.

| Junction                                   | Figure                    | tt     | ss_hot | ff_hot |
|--------------------------------------------|---------------------------|-------:|-------:|-------:|
| p+ at VDD over the n-well NW               | `junctions.vdd_over_nw_v` | 0.31 V | 0.25 V | 0.32 V |
| p+ at CT over the n-well NW                | `junctions.ct_over_nw_v`  | 0.28 V | 0.23 V | 0.24 V |
| p+ of MP at G over its n-well CT           | `junctions.g_over_ct_v`   | 0.15 V | 0.14 V | 0.15 V |
| p-well BW over its ring on VDD             | `junctions.bw_over_ring_v`| -0.10 V| 0.19 V | -0.10 V|
| p-well CB over its ring on VDD             | `junctions.cb_over_ring_v`| -0.10 V| 0.20 V | -0.10 V|
| p-well CB over the n+ of X                 | `junctions.cb_over_x_v`   | 0.18 V | 0.31 V | 0.17 V |
| p-well CB over the n+ of N1                | `junctions.cb_over_n1_v`  | 1.23 V | 1.13 V | 1.13 V |
| p-well CB over the n+ of G                 | `junctions.cb_over_g_v`   | 0.65 V | 0.57 V | 0.56 V |

The p-well BW stood up to 0.29 V above VOUT at ss_hot before the wells were simulated, and stays within 0.05 V of it with them.

The selector leaves NW floating while CT and VDD are within a threshold of each other. The rings were forward-biased only when VIN at 3.2 V stood above a supply of 3.0 V, and they have sat on CT since commit 708298f. The n+ of N1 is worst at the hold edge, where MN pulls N1 down while MB still holds CB near the input. The n+ of G, the drain of MR, is worst at the track edge, where G undershoots VSS as described above. The junction_bias row, which judges these junctions in the stress bench, is listed in `signoff/pending` with the figure of N1.

signoff 1.6c refuses the kit's isolbox in the schematic netlist, so signoff's own LVS does not judge the isolboxes. Until it can, `make klayout-lvs` stands in for it, and the pending row `opahold:switch:isolbox_lvs` keeps the item open.
