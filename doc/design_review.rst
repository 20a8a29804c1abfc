..  --------------------------------------------------------------------------
..  design_review.rst    review findings of the plan and their status
..  --------------------------------------------------------------------------

Design review of the bootstrapped switch
========================================

1 Scope
-------

This table carries each finding of the review of the plan into the project. A finding names the failing case, its severity, the fix, and the test or run that covers it. Where that test does not exist yet, the row of ``signoff/pending`` that holds it is named instead.

2 Findings of the plan review
-----------------------------

The ten findings of the Design review of the architecture, section 1, stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the project
     - Covered by
   * - R1
     - A switch well tied to VIN forward-biases against the held node when the input rises during hold, and the held sample follows the input.
     - high
     - The bulk BW of MS is switched, to VIN in track by MBT and to VSS in hold by MBH. MB has its own isolated p-well on CB.
     - The droop row, met at the three corners with 0.0099 mV to 0.0123 mV against 0.19 mV in the sign-off run at commit c10b2d5, and the settle bench, which checks VOUT at its starting value before each step.
   * - R2
     - At the track edge G jumps ahead of VOUT and the gate-drain voltage of MS reaches 4 V to 5 V, which a 1 ns filter hid.
     - high
     - MP is 2 um wide so that G rises slowly. The stress bench steps VIN between 0.1 V and 3.2 V in each hold, so that every track edge finds VOUT 3.1 V away from VIN. The stress check filters only excursions shorter than 50 ps and prints the unfiltered worst as ``peak_margin_mv``. On the extracted cell at tt the worst pair of MS is 3.78 V from G to VIN, reached where G undershoots to -0.58 V just after a track edge, and the worst device is the charger MCH at 4.29 V from gate to n-well.
     - The stress row at the three corners in every sign-off run, still listed in pending as ``bootstrap_switch:spec:stress``, and the test of the check in which a 0.9 ns excursion of 4 V fails.
   * - R3
     - No budget tied Ron to the SFDR row, so a switch sized for settling alone reads about 50 dB.
     - high
     - The first sizing splits the SFDR row into a tracking share and a hold-edge share and sizes the width against both.
     - The sfdr row at all three corners on the extracted cell. The engine's prediction is held by ``opahold:engine:validation`` in pending.
   * - R4
     - The charge-sharing equation left out the gate charge of MS and MB, so Ron spread was predicted far too small.
     - high
     - The first sizing counts 3 fF per um of the width of MS and MB in the gate node.
     - ``bootstrap_switch:spec:ron_spread`` and ``opahold:engine:equations`` in pending.
   * - R5
     - Shorting the relief device merges two probed nets, so the fault voids the run instead of failing the stress row.
     - high
     - G, CT, CB, BW, X, N1, NW and the inner clocks are labelled on metal in the top cell. MR, the stress-limiting device, is its own instance. The stress check runs in signoff's command form and reads each device and its nets from the extracted netlist by pin position, so it assumes no net name.
     - ``opahold:switch:fault_stress_short`` in pending, since the stress row is not met and a short cannot turn its pass into a fail.
   * - R6
     - The ripple bench put VDD at 3.35 V, above the rating, and no row measured the stress there.
     - medium
     - The ripple rides on 3.25 V at the 3.3 V corners and on 3.05 V at ss_hot, and the stress check runs on the waveforms of both runs with ripple.
     - The ripple row, met, and the stress_ripple row, missed with -433 mV to -533 mV and listed in pending, both in the sign-off run at commit c10b2d5.
   * - R7
     - The gate-oxide rating written with a decimal comma reads as 3 V or 33 V without an error.
     - medium
     - The kit reader parses value, temperature and gate length with a comma or a point as decimal mark, matched whole, and cross-checks the gate-oxide value against the drain-source maximum of the hv library header. ``opahold kit`` prints what it read.
     - Tests of the reader on the verbatim line, and on copies that read 3 V or 33 V, which fail the cross-check.
   * - R8
     - VDD ripple reaches VGS through Cboot and lands in the held value, so a design above about 75 dB fails the async ripple row.
     - medium
     - Supply ripple has a share of the SFDR row of its own. The ripple bench puts the async tone in bin 3, where the cell of 12 um reads -74.3 dBc at tt, 2 dB under its largest spur.
     - The ripple_async row, met with 3.0 dB of margin at the three corners in the sign-off run at commit c10b2d5.
   * - R9
     - The corner of highest Ron times Cs was not among the locked corners.
     - medium
     - The locked corners include ss_hot at 3.0 V, 125 C and wcs.
     - Every sign-off run. The sfdr row is measured at ss_hot on the extracted cell.
   * - R10
     - A PMOS charger with its n-well on CT forward-biases at the hold edge and at power-up.
     - medium
     - The charger MCH has its n-well on NW, which MWA and MWB hold at the higher of VDD and CT. The power_up bench judges every junction from t = 0 while VDD ramps under VIN at 3.2 V.
     - The power_up and junction_bias_power_up rows in every sign-off run, both missed (1.019 mV and -1034.5 mV at tt) and listed in pending. The worst junction at power-up is the CB well over the n+ of X, not the charger.

3 Cases of the second review
----------------------------

Three further cases were raised by reading the plan and the specification. Each held for the plan, and each is entered below with what was run.

3.1 Forward bias of well junctions
   No row limits the forward bias of a well junction, and the junction from an isolated p-well to its isolation ring is not a MOS terminal pair, so the stress bench would not read it. A cell whose charger n-well sits on CT could pass every row while it injects into the substrate at each hold edge. The charger of this cell has its n-well on the selected well NW, so that exact case does not arise. The junctions bench, run on the extracted cell with its wells with ``signoff sim`` at the three corners, still finds NW up to 0.32 V below VDD while both selector devices are off, the isolation rings 0.2 V forward when VIN is 3.2 V at 3.0 V supply, the n+ of N1 inside the CB well up to 1.23 V forward at the hold edge, where MN pulls N1 down before CB has fallen, and the n+ of G up to 0.65 V forward at the track edge, where G undershoots VSS. The case is still open. The specification now holds it in the rows junction_bias and junction_bias_power_up, both listed in ``signoff/pending``.

3.2 Input isolation for the droop row
   The droop row allows 0.19 mV on the held node while VIN moves by 3.1 V, a coupling of 6.1e-5, which is 84 dB and stricter than the 78 dB feedthrough goal. On 2 pF it leaves 0.12 fF in all between VIN and VOUT, which the schematic does not show. The layout keeps VIN and VOUT wiring on opposite sides of MS and runs a VSS shield over each gate finger of MS between its source and drain strips. The netlist that Magic extracts holds 0.008 fF from VIN to VOUT, so the case is fixed in the layout. The droop bench reads 0.0123 mV at tt in the sign-off run at commit c10b2d5, where 3.1 V times the 8.09 aF of that extraction over 2.0 pF gives 12.5 uV by hand, and the row is met at the three corners.

3.3 Power-up with a bootstrap that has not started
   With VIN at zero or at 0.1 V, a bootstrap that charged Cboot to only half of VDD still passes the power-up row, because MS conducts well at the bottom of the range. The bench must apply VIN = 3.2 V before the first track edge, check that VOUT is still far from VIN at that edge, and judge the first tracked sample. The hold step of MS is an offset of about 16 mV by hand (a channel charge of 12 um × 0.6 um × 4.7 fF/um2 × 1.9 V, half of it on 2 pF), far above 0.19 mV. The first sample is therefore compared with a later sample at the same input, not with VIN itself. The power_up bench holds VIN at 3.2 V from t = 0 and fails a run in which VOUT stands within 1 V of VIN at the first track edge. On the extracted cell VOUT stood 3.19 V from VIN there, and the first held value after the ramp lay 1.019 mV from the one ten periods later at tt, since its boost was charged while VDD still ramped. The row is missed and listed in ``signoff/pending``, and the block's datasheet note gives the analysis in section 5.8. The junctions are judged from t = 0 in the junction_bias_power_up row (finding R12).

4 Review of the first cell's changes
------------------------------------

The second part of the Design review of the architecture, section 3, read the changes of the first cell and gave four findings. The table below gives their state, followed by the three repairs that the review of the first landing asked for.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the project
     - Covered by
   * - R11
     - The junction check finds junctions in the extracted netlist, which holds no isolbox, so no p-well to ring pair is judged.
     - high
     - The wells step adds the isolboxes as the kit's KLayout LVS deck extracts them to the netlist of every bench that gates a row. The stress check prints ``junction_margin_mv`` over every junction it finds in that netlist, each p-well to its ring and each ring to the substrate among them, and fails when an NMOS bulk is neither the substrate nor the p-well of an isolbox.
     - The junction_bias row in every sign-off run, still listed in pending at -922 mV at tt, and the tests of the check, among them a well 200 mV over its ring run through the whole command in ngspice and a netlist without the isolbox of a used well, which fails.
   * - R12
     - A power-up row that leaves out the first 100 ns misses the charging of Cboot, when a charger n-well on CT forward-biases.
     - high
     - The power_up bench takes the junction margin over the whole run from t = 0, and a test holds that an excursion at 20 ns counts. Its first run stopped in the isolbox at 407.6 ns while both p-wells stood up to 0.95 V over their rings on VDD, so the rings moved to CT, where neither p-well can stand above its ring.
     - The junction_bias_power_up row in every sign-off run, missed at -1034.5 mV at tt and listed in pending. The planted fault with the charger's n-well on CT is listed in pending as ``opahold:switch:fault_junction``, since it cannot turn the missed row into a failure.
   * - R13
     - Only the sfdr row would have seen the wells, though the load on CB moves SFDR by several dB.
     - medium
     - The sfdr bench runs in command form on the netlist with the wells, and so will every bench that gates a row. With the wells the first cell read 71.92 dB at ss_hot, below the row. MXP was widened from 10 um to 20 um, which gives 76.05, 75.09 and 78.30 dB at tt, ss_hot and ff_hot.
     - The sfdr and sfdr_mc rows in every sign-off run. The figures with and without the wells are in the block's datasheet note, section 5.2.
   * - R14
     - Cutting the metal that ties an isolation ring to VDD leaves Magic's LVS, the extracted netlist and every row unchanged.
     - medium
     - The kit's KLayout LVS deck runs in CI with the isolboxes in its schematic, and the planted fault ``ring_tie_cut`` cuts one ring's tie in the layout only. The wells step fails when a ring's or well's net is missing from the netlist.
     - The fault run, ``signoff run signoff/bootstrap_switch.toml --only faults``.

The three repairs stand as follows.

4.1 Python 3.11
   With a PATH of the system's own folders, ``python3`` is Python 3.13, and the venv of the first landing was built on it. The Makefile and the CI job now build the venv with ``python3.11``, stop with a message where it is missing, and the CI log prints the venv's Python version.

4.2 The isolated wells in sign-off
   signoff 1.6c refuses the kit's isolbox in the schematic netlist, so both isolboxes carry ``lvs_ignore``. The pending row ``opahold:switch:isolbox_lvs`` quotes the message. The kit's KLayout LVS deck stands in for the rings in CI (``make klayout-lvs``), and the wells step puts the drawn isolboxes into every simulated netlist. Both steps have their tests. The KLayout step also caught the planted fault ``ring_tie_cut`` in ``signoff run signoff/bootstrap_switch.toml --only faults`` at commit 540fc32.

4.3 The junction rows
   The locked specification gained the rows junction_bias and junction_bias_power_up. Neither bench exists yet, so both are listed in ``signoff/pending``, the first with the figure of the junctions bench on the cell with its wells, 1.23 V of forward bias on the n+ of N1 at tt, a margin of -930 mV.

5 Review of the stress mending
------------------------------

One reader who had no part in attempt 5 of the stress mending (the datasheet note of the block, section 5.5) worked cases through it. That reader got the specification, the device table and the schematic netlist, and worked each case in small ngspice runs of the schematic with the isolboxes added, at tt, ss_hot and ff_hot. The extracted cell, mismatch, the cold and mixed corners and the rows other than stress, junction_bias and sfdr were not checked. The table below gives the findings and their state in the committed cell, attempt 6.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix in the project
     - Covered by
   * - S1
     - The faster delay lets MBH release BW while G rises, and MBT lifts BW up to 0.84 V over VOUT at the track edge after an upward step. The change introduced it.
     - high
     - MBT cut to 0.5 um in attempt 6. On the extracted cell BW stands at most 0.03 V over VOUT.
     - The junction_bias row, where N1 still sets the figure, so a return of this junction would not show until N1 is mended.
   * - S2
     - At the hold edge MN pulls N1 down while MB still holds CB near VIN, so the n+ of N1 is 1.29 V to 1.36 V forward and MR and MC see 3.72 V to 3.78 V between G and N1.
     - high
     - Not mended. MR and MC in a p-well of their own on N1 removed the junction in a review run but made the moment at which MS opens move with VIN by up to 128 ps.
     - ``bootstrap_switch:spec:junction_bias`` and ``bootstrap_switch:spec:stress`` in pending.
   * - S3
     - At power-up, with VIN at 3.2 V while VDD ramps, both p-wells stand up to 1.14 V over their rings whenever the cell tracks. Holding CLK low until VDD is good keeps them at or below 0.08 V.
     - high
     - The isolation rings moved from VDD to CT, which is VDD in hold and VIN plus the boost in track. A schematic run of the power_up bench then showed the p-wells at most 20 mV over their rings. The cell does not force hold until VDD is good.
     - The junction_bias_power_up row, still missed at -1034.5 mV at tt on the CB well over the n+ of X, and listed in pending.
   * - S4
     - The delay inverters still exceed the rating at tt and ff_hot, up to 3.65 V, and the drain of MD2N is 0.35 V forward.
     - medium
     - Not mended. MD1 and MD2 at the rated minimum lengths read 3.49 V on MD2 in the extracted cell, but that layout broke the Metal2 spacing rule M2.b, so they stay at 1 um and MD2 reads 3.64 V.
     - ``bootstrap_switch:spec:stress`` in pending.
   * - S5
     - G still undershoots to -0.19 V at the track edge, so MP sees 3.51 V from CT to G and MS, MB and MBT 3.37 V from VIN to G.
     - medium
     - Not mended. A wider MNL cleared MS but cost 0.17 V to 0.29 V of boost at VIN = 3.2 V.
     - ``bootstrap_switch:spec:stress`` in pending.
   * - S6
     - If CKD falls late, MNL holds N1 low while X rises and drains boost charge, so the spread of G over VIN grows by 25 mV to 35 mV.
     - medium
     - Not mended. MNL is to have a fast edge of its own, apart from the bulk release delay.
     - The sfdr row, met at every corner.
   * - S7
     - With MWA gated by G, CT stands up to 0.33 V over NW at an upward track edge.
     - medium
     - MWB widened to 4 um in attempt 6, which the review found brings it to 0.31 V at tt.
     - ``bootstrap_switch:spec:junction_bias`` in pending.
   * - S8
     - The clock nodes overshoot the rails by 40 mV to 100 mV, which puts devices over the rating at a supply of 3.3 V.
     - low
     - None possible with a clock inverter at the rated supply. The datasheet note of the block, section 5.6, gives the overshoot against the input edge.
     - ``bootstrap_switch:spec:stress`` in pending. The note covers stages at the full supply only, and the candidate of section 6 runs every stage on an inner supply.
   * - S9
     - The kit's isolbox stops ngspice with a time step too small once a p-well is about 0.35 V forward at 27 C, or 0.26 V at 125 C, so no power-up run finished.
     - low
     - With the rings on CT no p-well stands forward over its ring, and every power_up run on the extracted cell finished, at the locked corners and at six crossings. The operating point at tt then needed 1 pS from every node to ground (``rshunt``) in every simulation.
     - The power_up and junction_bias_power_up rows, measured in every sign-off run.

6 Review of the inner-supply candidate
--------------------------------------

One reader who had no part in it worked cases through candidate c28 of the cell on an inner supply (the datasheet note of the block, section 5.13). That reader got the specification, the rules of Opahold architecture, section 6.3, findings R15 to R19 of the Design review of the architecture, the schematic netlist with the isolboxes and a description of its operation. The cases were both clock edges with VIN at 0.1 V and 3.2 V and full-scale steps in hold, power-up from zero with VIN at 3.2 V, the clock stopped for 2 us in track and in hold, and 50 mV of ripple at 10 MHz, each at tt, ss_hot and ff_hot, in 24 ngspice runs of the schematic. The reader judged every pair of every device against 3.3 V, drain and source to bulk included, and every junction against 300 mV forward. The sfdr, ron, droop and hold benches, the extracted cell, mismatch and the cold and mixed corners were not run. The table below gives the findings. Their state is that of candidate c76 on its schematic, as the review of section 7 found it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Proposed fix
     - State
   * - C1
     - Power-up with VIN at 3.2 V. The p-well BW stands up to 0.97 V over VOUT at tt and 0.92 V at ss_hot and ff_hot, for 735 ns to 898 ns, since the input lifts BW through the ring on VIN and MBH holds nothing until VDDI is up.
     - high
     - The ring of DIS on CT, as that of DIB, which removed the junction in a probe run, or a pull-down of BW that does not need VDDI.
     - Mended by the ring of DIS on CT. At power-up BW stands at most 0.103 V over VOUT at tt.
   * - C2
     - Power-up with VIN at 3.2 V. The latch forward-biases its own junctions while VDDI is low, the CB well 1.01 V over the n+ of X, X 0.70 V over the n-well CT and G 0.59 V over it at tt.
     - high
     - Keep the cell in hold with KX still until VDDI is good, and give G a path to VSS that works without VDDI.
     - Mended by the hold until VDDI is good and the p+ nodes of G and X in the n-well NW. At power-up X stands at most 0.248 V over NW at tt. The p+ source of MCH and MWA on VDDI stands 0.338 V over NW at tt instead (finding D1), ``bootstrap_switch:spec:junction_bias_power_up``.
   * - C3
     - Power-up with VIN at 3.2 V. VDDI reaches 95% of its level 300 ns to 600 ns after the ramp, and the first sample is off by 2.67 mV at tt and 6.57 mV at ff_hot. At ss_hot MS conducts 10 ns past the first hold edge and sees 3.328 V from G to BW.
     - high
     - A start-up path that lets VDDI follow VDD from the start of the ramp, the cell held in hold until VDDI is good, and the cancelling charge of finding R15.
     - Mended by MIU, the hold until VDDI is good and the cancelling step of finding R15. The first sample is off by 0.163 mV, 0.064 mV and 0.148 mV at tt, ss_hot and ff_hot on the schematic.
   * - C4
     - A full-scale fall of VIN in hold pulls BW below VSS through the ring on VIN, and MS sees 3.369 V from VOUT to BW at ss_hot and 3.333 V at ff_hot.
     - high
     - The ring of DIS on CT (fix of C1), which brought the worst pair at ss_hot to 3.284 V in a probe run.
     - Mended by the ring of DIS on CT. With 0.1 ns steps in hold the worst pair is 3.222 V at ss_hot.
   * - C5
     - The drop of VDDI is 0.40 V to 0.48 V with the clock running and 0.19 V to 0.24 V with it stopped, and the first sample after a restart is off by 1.2 mV to 1.4 mV.
     - medium
     - A drop that does not depend on the load, from a follower on a reference or a bias current well above the charger's mean current, and the cancellation of C3.
     - Partly mended by a bias current of MIK three times as large. The least drop falls from 375.6 mV with the clock running to 307.1 mV after a 2 us stop at ss_hot, and stays above the largest excess.
   * - C6
     - At the first step of the hold edge the charger MCH conducts from CT into VDDI and lifts it by up to 0.13 V, which leaves no margin on the rule of R19 at tt.
     - medium
     - A gate of the charger that falls only after CKD has pulled CB down.
     - Mended. VDDI rises at most 28 mV at the hold edge with VIN at 3.2 V.
   * - C7
     - After a 2 us stop in track, X stands 0.370 V over the n-well CT at the first hold edge at ss_hot and 0.339 V at ff_hot.
     - medium
     - A kick that follows the stored boost, or MXC2 on during the kick, and the fix of C5.
     - Mended by PH from X, which holds X to CT during the kick. After a 2 us stop in track X stands at most 0.166 V over NW.
   * - C8
     - MCK stands at 3.300 V from its drain CLK to its bulk VSS whenever CLK is high.
     - medium
     - MCK in an isolated p-well on its source CKI with the ring on VDDI.
     - Open. The stress check holds drain and source to bulk as junctions, against the 12 V reverse rating, so this pair does not set the stress figure.
   * - C9
     - MCR sees 3.286 V from CB to VSS at the hold edge with VIN at 3.2 V at tt, as CB lifts 86 mV over VIN.
     - low
     - Name MCR as the stress-limiting device, and enlarge CBL or join G to VIN if more margin is wanted.
     - Mended. MCR is named in the device table as stress-limiting, CB rises at most 80 mV over VIN, and no pair of MCR or MCB exceeds 2.93 V.
   * - C10
     - With VIN at 0.1 V the charger feeds VDDI into CT in track, and G rises by 0.25 V over a 2 us stop at ff_hot.
     - low
     - A charger gate driven to the higher of CT and VDDI in track, for example from NW.
     - Partly mended. G rises by 87 mV over a 2 us stop at ff_hot (finding D2).

The reader also found that the moment at which G falls to 0.5 V over VIN moves by 20 ps, 30 ps and 25 ps between VIN at 0.1 V and 3.2 V at the three corners, against the 53 ps of finding R17, and that G falls by 88 mV at tt in the first 40 ns of each track at VIN 0.1 V, as the slow inverter MA2 charges CA2 from CT.

7 Review of candidate c76
-------------------------

A second reader, who had no part in the design, worked cases through candidate c76 on its schematic with the isolboxes (the datasheet note of the block, section 5.13). That reader got the same material as the first and the findings C1 to C10. The cases were the stress and power_up benches at tt, ss_hot and ff_hot, power-up at -40 C at tt and ss, the clock stopped for 2 us in track and in hold with VIN at 0.1 V and 3.2 V, 50 mV of ripple at 10 MHz with its peak at either clock edge, and full-scale steps of VIN in hold with 0.1 ns edges. Every pair of every device was judged against 3.3 V and every junction against 300 mV forward, with the 50 ps filter of the stress check. The sfdr, ron, settle, droop and hold benches, the extracted cell, mismatch and the sf and fs corners were not run. The table below gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Proposed fix
     - State
   * - D1
     - Power-up with VIN at 3.2 V at tt. The p+ sources of MCH and MWA on VDDI stand 0.338 V forward over the n-well NW at 443.6 ns, 0.258 V at ss_hot and 0.198 V at ff_hot. While VDDI rises from 0.4 V to 0.85 V, NW charges only through these junctions, since the input has lifted G to 0.31 V to 0.44 V through the overlaps of MS and MB and MWA stays off. At -40 C the junction reaches 0.423 V at tt and 0.404 V at ss, and X then stands 0.323 V over NW at ss.
     - high
     - A path from VDDI to NW that conducts from the start of the ramp, for example a pull-down of G to CB during the ramp that needs no VDDI and does not load G in operation, or a slower rise of VDDI below about 1 V. A CGB of 15 um by 15 um brought the junction to 0.271 V at tt in a probe run, but X then stood 4.22 V over CB in operation.
     - Open, ``bootstrap_switch:spec:junction_bias_power_up``. Three attempts are recorded in the datasheet note, section 5.13.
   * - D2
     - Clock stopped for 2 us in track with VIN at 0.1 V at ff_hot. G rises by 87 mV, and the first sample held after the restart is 0.562 mV below the steady held value. The gate of the charger MCH is G, only 0.3 V to 0.4 V under its source VDDI, so it feeds VDDI into CT.
     - medium
     - The gate of MCH taken to the higher of CT and VDDI in track, for example from NW, as for finding C10.
     - Open. No row judges a stopped clock.
   * - D3
     - Track edge with VIN at 3.2 V at tt. The fall of CKD couples BW 88 mV under VSS through the overlap of MBH, and the kick of X couples G 71 mV under VSS through MJ. MBT then sees 3.288 V from VIN to BW, which leaves a stress margin of 12.1 mV at tt, and 11.0 mV at the first track edge after a 2 us stop in hold.
     - low
     - A slower fall of the gate of MBH, or a larger CBW, then a check on the extracted cell.
     - Met on the first layout of c76 after extraction, 34.4 mV, 51.8 mV and 43.8 mV at commit f266a81 (datasheet note, section 5.13), which is not yet the drawn cell.
   * - D4
     - Track with VIN at 0.1 V at tt. NW floats to 3.26 V, over VDDI and CT, in the gap where neither MWA nor MWB conducts, and MP and MHAP see 3.166 V from NW to X.
     - low
     - Accept with its margin of 134 mV, or a weak path from NW to the higher of VDDI and CT in that gap.
     - Accepted. The stress row judges it at every corner.
   * - D5
     - Power-up at tt. The first sample is off by 0.163 mV against the 0.19 mV of the power_up row.
     - low
     - No change on the schematic. A check on the extracted cell.
     - Open. On the first layout after extraction at commit f266a81 the first sample is off by 0.023 mV at tt and 1.389 mV at ss_hot.

The reader found the drop of VDDI above the largest excess of a pair of its domain over VDDI in every case, by at least 98.8 mV, at ss_hot at the end of a 2 us stop in track with VIN at 3.2 V. The reader judged these parts sound: MCR as the stress-limiting device, the rings on CT, which keep both p-wells within 43 mV of forward bias in every run, the clock entry, whose pairs stay under 3.06 V, the release of the hold in a hold phase at a VDDI of about 2.1 V, and the cancellation of the hold step.

8 Runs for findings R15 to R19
------------------------------

The findings R15 to R19 of the Design review of the architecture are covered on the schematic of candidate c76 by the runs below, the study of the datasheet note, section 5.13, at commit 9da30c2, and the review of section 7. The runs of the first layout of c76 after extraction are in the datasheet note, section 5.13.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Run
     - Figure
   * - R15
     - power_up bench, first sample after the ramp against the sample ten periods later, with the cancelling step of CRQ and CRC.
     - 0.163 mV, 0.064 mV and 0.148 mV at tt, ss_hot and ff_hot, against 0.19 mV. The hold step per volt of supply is -0.364, -0.062 and -0.217 mV/V in the hold bench.
   * - R16
     - stress bench, hold edge with VIN at 3.2 V, in the windows of the review.
     - The worst pair at that edge is MBH from BW to CKD, 3.205 V at each corner. The stress-limiting device MCR sees at most 2.93 V, and CB rises at most 80 mV over VIN.
   * - R17
     - sfdr bench.
     - 75.93 dB, 74.41 dB and 74.30 dB against 72 dB. The spread of the opening moment over the input was not measured on c76. On c28 it was 20 ps to 30 ps (section 6).
   * - R18
     - stress and power_up benches, every p+ node over its n-well.
     - In the stress bench the worst is the source of MP on CT over NW, 0.244 V at tt. In the power_up bench the source of MCH and MWA on VDDI stands 0.338 V over NW at tt, past the 0.3 V (finding D1).
   * - R19
     - stress bench, least drop of VDDI and largest excess of a pair of its domain over VDDI.
     - Drop 370.8 mV, 326.9 mV and 413.6 mV against an excess of 228.5 mV, 207.3 mV and 222.8 mV at tt, ss_hot and ff_hot. The review found the drop above the excess by at least 98.8 mV in every case it ran.
