Design review
=============

Before any design work, the architecture of bocamp-sizer was given, with the
statement of work, the locked limits and the help of the sign-off command, to
reviewers who had no part in it. They worked concrete cases through it at the
worst corner, with real loads and parasitics, and reported only the faults that
they could show (R1 to R19). A second review read the plan and the
specification without simulation and added four cases (S1 to S4). A third
round read the plan's section on the bias op-amp and the cell as built, with
small decks of its own, and reported four faults (R20 to R23). Findings E1 to
E4 come from simulations of the built core after RC extraction, and their
figures are listed under "Figures after RC extraction". Finding E5 came from
the layout generator's current check, E6 from a fault drawn at review and E7
from a CI run. E8 and E9 come from a review of the cell as landed at commit
2f53d21. E10 comes from a single-tone study and E11 from the project's CI
run of commit 947c35c.

The table gives each finding with its failing case and the test or run that
covers it. Where that test or run is not written yet, the finding stands in
``signoff/pending`` as a ``review:NAME`` row, and that row is named instead.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 34 7 27 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1 Body effect and cascode headroom
     - With M2 sized at Vsb = 0 and its body at VSS, the body effect raises its
       threshold by 150 to 176 mV at Vx near 1 V. Vx falls to 0.85 V at tt and
       0.75 V at slow_hot, which leaves about +8 dBm at the port at slow_hot
       and no margin.
     - high
     - The tables carry a Vsb axis and M2 is sized at Vsb = Vx. VCG comes from
       a diode-connected sg13_hv_nmos (M2B) at M2's current density on an rppd
       resistor, so it tracks M2's threshold and body effect. Every headroom
       budget subtracts the 0.29 V drop of the output inductor.
     - ``tests/lut.test: lut-vsb-*`` (table against a direct operating point at
       Vsb = 1 V) and ``tests/driver.test: driver-vx-*`` (predicted Vx against
       the dc bench within 50 mV). The p1db bench gives an OP1dB of
       11.23 dBm at slow_hot after rc extraction, 3.2 dB over the op1db row
       (clean-clone CI run of commit d04db1b).
   * - R2 Command order and missing tables
     - The five commands built only the sg13_lv_nmos tables, so ``opamp`` and
       ``driver`` stopped on missing sg13_hv tables. The two commands also
       needed each other's results, which left a stale netlist after one
       ``make``.
     - medium
     - A command builds a missing table itself, and the sizing commands share
       nothing but the tables. The ``gatebias`` load is a preset with a bound
       on the CS gate capacitance, and ``driver`` reserves a fixed current for
       the op-amp.
     - ``tests/driver.test: driver-empty-folder`` (the commands in an empty
       folder, then ``make`` twice)
   * - R3 Miller fault that cannot fail cleanly
     - Removing Cc from the op-amp params either crashes the writer or needs a
       switch in the product. Cc = 0 is refused by ngspice and by the cmim
       PCell.
     - medium
     - The fault patch deletes the Cc instance XCC from the topology that the
       netlist writer turns into the op-amp netlist and from the layout
       generator, so that both are rebuilt without it.
     - ``tests/opamp.test: opamp-writer-no-cc`` (params without Cc stop the
       writer with a named error) and the fault ``miller_cap_removed``, which
       fails the pm row (31 to 35 ° on the schematic without Cc).
   * - R4 Thick-oxide gate limit
     - The device-voltage check held sg13_hv gates at 3.63 V, but the limit is
       3.3 V (SG13G2 Process Specification, section 2.4). A switch gate driven
       from VDD sees 3.465 V at fast_cold and would pass.
     - medium
     - The check must hold \|Vgs\| and \|Vgd\| of every sg13_hv device at 3.3 V
       and its \|Vds\| at 5.3 V, and every terminal pair of an sg13_lv device
       at 1.65 V (section 2.1). No gate is driven from the supply rail, and the
       switches are sg13_lv_nmos devices driven with 1.2 V logic levels.
     - ``checks/device_voltages.tcl``, the post script of the dc, powerup and
       biasoff benches, with ``tests/device_voltages.test`` (3.4 V and 3.2 V
       on an hv gate, 1.7 V and 1.6 V on an lv gate, and a kit hv and lv
       device in an ngspice run whose peaks follow from its sources). The rows
       ``dc_*``, ``powerup_*``, ``biasoff_*`` and ``imd3_*`` hold the
       figures, the last under two tones at 1.5 dB above 0 dBm each. At the
       first step past the compression point of the p1db bench the figures
       are reported and not held, since no drive limit is stated. The
       switches are not built yet.
   * - R5 Fault rows that sign-off never matches
     - A fault whose target row is still pending is reported as
       ``driver:faults:NAME``. The locked pending list held only
       ``fault:NAME`` rows, which sign-off does not match, so the run ended
       SIGNOFF FAIL.
     - high
     - The locked pending list holds ``driver:faults:*``.
     - The first CI run ending SIGNOFF OPEN
   * - R6 Phase margin read from a wrapped phase
     - Without Cc the loop crosses unity near 1.3 GHz with about −18 ° of
       margin, and 180 ° plus the wrapped phase reads 342 °, which passes. The
       crossing lies near the 10 nH resonance at RFIN, where a search for the
       first crossing can stop on a ripple.
     - medium
     - The loop post script unwraps the phase, reads the last unity crossing
       and prints a negative margin as negative.
     - ``tests/loop.test`` (three-pole loops of +60 ° and −18 °, two
       crossings in both orders, rising phases either side of 0 °) and the
       fault ``miller_cap_removed``
   * - R7 Thin-oxide drain stressed without bias
     - With VCG from a divider on VDD and M1 off (IREF late or lost), Vx rises
       to 1.65 V at tt and 1.75 V at fast_cold, above the 1.65 V limit of the
       sg13_lv devices. The device check ran only in the two-tone bench, which
       never sees this state.
     - medium
     - VCG comes from a mirrored copy of IREF, so it collapses when IREF is
       absent. The device-voltage check also runs on the power-up bench and
       on the biasoff bench (IREF absent, operating point at every corner).
     - Rows ``powerup_lv`` and ``biasoff_lv``. After RC extraction the worst
       thin-oxide pair is 1.34 V at power-up and 0.42 V with IREF absent, in
       the ``signoff run`` of the commit that adds the bias floor of R21.
   * - R8 Guard-ring check that passes without the op-amp ring
     - The ring of the top cell encloses every active area of
       ``bocamp_opamp``, so the check still passes after the
       ``guard_ring_missing`` patch and the fault is not caught.
     - medium
     - The check requires a closed ring inside the hierarchy of
       ``bocamp_opamp`` itself.
     - ``checks/guard_ring.py`` with ``tests/guard_ring.test`` (a case with
       only the top cell's ring fails with the missing-ring message), and the
       fault ``guard_ring_missing``, whose ``says`` is that message.
   * - R9 Tables without overlap and junction capacitance
     - The OSDI values cgg, cgd and cdd are intrinsic. For a 10 µm
       sg13_lv_nmos the model gives a cgg of 3.8 fF against 15.9 fF from an AC
       run, and the tables predicted 0.15 pF at RFIN against 0.80 to 0.85 pF,
       so a match built from them was wrong by about 5 times.
     - high
     - The tables store cgg + cgsol + cgdol, cgd + cgdol and
       cdd + cgdol + cjd, and ``driver`` computes the match and feedback from
       a short AC run of the sized cascode.
     - ``tests/lut.test: lut-capacitance-*`` (Cgg, Cgd and Cdd against the
       Y-parameters of an AC run)
   * - R10 Replica at the wrong drain voltage
     - With M1R at Vds = Vgs and M1 at Vx, the current ratio is 1.113 at tt,
       1.041 at slow_hot and 1.173 at fast_cold. Trimmed at tt, M1 carries
       17.06 mA at slow_hot and 19.24 mA at fast_cold, and 2.05 dB of the
       2.5 dB gain margin is gone before input loss and extraction.
     - high
     - A wide-swing replica stack of M2R over M1R, with M2R's gate on VCG,
       holds M1R at Vx. The follower of S1 is needed for this to work.
     - ``tests/driver.test: driver-current-*`` (M1's current against the dc
       bench within 2 %)
   * - R11 Negative input conductance
     - With the output match, the input conductance of the cascode is −1.24 to
       −2.33 mS across the band and the corners. The loss of the 10 nH adds
       only +0.82 mS, and the gate resonates with it near 1.76 GHz. S21 passes
       an unstable stage, and K is only a stretch row.
     - high
     - The shunt feedback is sized from a simulated input admittance for
       positive conductance from 0.1 to 10 GHz at every corner, and its gain
       cost is charged to the budget.
     - The sp bench prints ``gin_min_ms`` at every corner, and
       ``signoff/driver.toml`` has the goal ``sp.gin_min_ms`` above 0.
   * - R12 Supply budget without trim, second replica branch and mismatch
     - The budget left out the second replica branch (0.9 mA). With a +15 %
       top trim code the total reached 23.65 mA at tt, and the largest of 40
       mismatch samples took it to 25.0 to 25.2 mA before the op-amp's offset.
     - medium
     - The VCG generator runs at a fraction of the replica current, the trim
       spans −10 % to +7.5 %, and the budget carries a worst case of about
       24 mA with the top code, mismatch and offset.
     - ``tests/driver.test: driver-current-*`` (supply total against the dc
       bench within 2 %). The 40-sample run at the trim extremes is
       ``review:supply_budget``.
   * - R13 Transient benches against the CI time
     - One 300 ns two-tone run of the bare core took 27 s on two threads.
       Three IMD3 levels and an eight-level P1dB sweep at three corners make 33
       extracted runs, or 33 to 66 minutes, against the CI limit of 60
       minutes.
     - medium
     - P1dB is one staircase transient per corner, IMD3 uses two levels and
       every bench sets its ``minutes``. A whole run over 45 minutes is a
       review item.
     - The first whole ``signoff run`` of the built core took 91 s (drc 22 s,
       lvs 4 s, pex 3 s, spec 36 s with 40 dc samples, faults 54 s). The
       stage times add up to 119 s because signoff runs its checks side by
       side on the machine's cores, so they overlap. A run of drc, lvs, pex
       and spec alone on 6 cores reported 88 s of stage time in 74 s. With
       both transient benches, the clean-clone CI run of commit d04db1b took
       1069 s on 8 cores, SIGNOFF PASS: spec 673 s, faults 227 s, drc 10 s,
       lvs 3 s, pex 18 s, and the tests 429 s beside sign-off. One extracted
       two-tone run of two levels took 638 to 654 s a corner and one
       power-sweep staircase 349 to 358 s, far more than the 27 s of the bare
       core, because the extracted cell holds 417 PSP devices and its wire
       network. Each bench runs with the sparse solver and a 1 TΩ shunt on
       every node (user guide, section "The two large-signal benches").
   * - R14 Current spread out of reach by area
     - The replica pair gives σ/mean of 3.0 % over 40 samples at N = 20 and
       2.4 % at four times the area, against the 2 % stretch row.
     - low
     - No area is spent, because the σL and σW terms of the kit do not shrink
       with area. A trim search in each dc sample is the route to the row,
       and otherwise it is printed as missed with these figures.
     - The ``iq_spread`` row after extraction gave 2.69 % over 40 samples in
       the first whole run, and 2.87 % with the op-amp in the cell. No trim search is written yet, so
       ``review:iq_spread`` stands.
   * - R15 Op-amp sized without the input network
     - In a loop model of ideal elements (gm2 of 15 mS, GBW of 80 MHz, Cc of
       2 pF, 17 pF bypass) the margin falls from 61.4 ° with the preset alone
       to 53.4 ° with the DC block, the shunt feedback, gm2 at −10 % and every
       MIM at +10 %, below the 55 ° limit.
     - high
     - The ``gatebias`` preset carries the DC block, the port and the
       feedback branch at their bounds with every MIM at ±10 %, and
       ``driver`` stops when its match or feedback falls outside them.
       ``opamp`` sizes for 60 ° over the whole preset at every corner.
     - ``tests/opamp.test: opamp-load-*`` (margin at each bound, MIM and gm2
       extreme on top of each corner's own MIM value, 66.3 ° at the worst) and ``opamp-bound-*``
       (a value just past each bound stops ``driver``)
   * - R16 Trim switches that cannot pass the replica node
     - With 1.2 V of gate drive, a 10 µm sg13_lv_nmos switch passing the
       replica node (0.72 to 0.83 V) has 20 kΩ at tt, 107 kΩ at ss and 85 °C
       and 19 MΩ at ss and −40 °C. A 2.5 % step of about 45 µA vanishes at
       the slow corners.
     - high
     - The trim must switch legs of the IREF mirror, each switch in a source
       leg at VSS with the whole 1.2 V as gate drive, and every fixed leg must
       carry an identical switch held on. The gain-code switches follow the
       same rule.
     - ``review:trim_switches``
   * - R17 Thick-oxide gate rating outside its stated length
     - The 3.3 V gate rating of sg13_hv_nmos is stated for L of at least
       0.6 µm (SG13G2 Process Specification, section 2.4). M2 was drawn at
       0.45 µm, where it sees about 2.4 V from drain to gate at the P1dB drive
       at fast_cold.
     - medium
     - M2 is drawn at L = 0.6 µm. No sg13_hv_nmos may be drawn shorter than
       0.6 µm and no sg13_hv_pmos shorter than 0.5 µm (section 2.5), and the
       device-voltage check must fail a shorter device.
     - M2 drawn at L = 0.6 µm. Rows ``hvn_length`` and ``hvp_length`` on the
       dc bench, and ``tests/device_voltages.test`` (an sg13_hv_nmos at 0.5 µm
       and an sg13_hv_pmos at 0.45 µm fail).
   * - R18 Tables without temperature
     - Tables built from the model sections alone are at 27 °C. For M1
       (200 µm, 18 mA, Vds = 1.0 V) at ss, gm is 101.3 mS at 27 °C against
       92.5 mS at 85 °C, about 0.8 dB of the gain margin at slow_hot.
     - medium
     - Each section is built at the temperature of the specification corner
       that uses it, and a table is kept for each section and temperature.
     - ``tests/lut.test: lut-temperature-*`` (slow_hot table gm against a
       direct operating point at 85 °C)
   * - R19 Sign of the sideband asymmetry
     - An ``asym_db`` of −2 dB meets a lone maximum of 0.5 dB.
     - low
     - The post script must print the magnitude of the difference.
     - ``checks/spectrum.tcl`` prints ``asym_db`` as the magnitude, and
       ``tests/spectrum.test: spectrum-imd3-lower-worse`` and
       ``spectrum-imd3-upper-worse`` give 2 dB for a lower and for an upper
       product 2 dB above the other. The hand checks
       ``spectrum-hand-imd3-lower-tone`` and ``-upper-tone`` do the same
       through the two-tone bench on a cubic two-port.
   * - R20 Loop probe that misses the path through the core
     - With the op-amp in the cell, a probe at the inverting input leaves a
       second path closed: VBO, RFIN, M1, X, M2's gate capacitance, VCG, the
       replica and VREP into the non-inverting input. With Cc removed, the
       unwrapped phase at the crossing near 300 MHz is +219 to +224 °, so the
       reading is about 400 ° and ``miller_cap_removed`` passes the pm row.
     - high
     - The loop is broken at the op-amp's output. VOA is a pin joined to VBO
       outside the cell, the inverting input is tied to VBO inside, and the
       loop bench uses Tian's method with one voltage and one current
       injection. The post script fails a loop whose unwrapped phase rises
       above 0 ° below the crossing. The sizing's own check deck, which has
       no replica path, still breaks the loop at the inverting input and
       read 396 ° without Cc in an early trial, which is why the bench does
       not.
     - ``benches/loop.sp`` with ``tests/loop.test``, and the fault
       ``miller_cap_removed`` (31.2 to 34.6 ° at 99 to 145 MHz on the
       schematic without Cc)
   * - R21 Thick-oxide gates over 3.3 V with IREF late or absent
     - At fast_cold, with VDD up and IREF 2 µs away, VCG is 0.09 V and RFOUT
       3.465 V, so M2 has 3.375 V from gate to drain. With IREF absent at DC,
       PB is 3.401 V and the IREF node 0 V, so XMN1 has 3.40 V from gate to
       drain, and a PMOS output device of the op-amp has 3.31 V.
     - high
     - The check confirmed both cases: 3.367 V from gate to RFOUT on an M2
       finger at 1.0 µs of the extracted power-up run at fast_cold, and
       3.401 V on XMN1 with IREF absent on the schematic. A stack of three
       diode-connected sg13_hv_nmos devices (XMK1 to XMK3, 0.5/10 µm) now
       pulls PB about 0.57 V under VDD while IREF is absent (schematic
       operating points at fast_cold), and the trickle
       that the PB mirrors carry holds VCG near 0.5 V and VTOP near 1.0 V.
       Two sg13_hv_pmos gate capacitors from VDD (XMCG on VCG, XMCT on VTOP)
       lift both nodes during the supply ramp, before the trickle can charge
       their bypass. With IREF present the stack leaks nA and the supply
       current moves by 1.5 µA. In the ``signoff run`` of the commit that adds
       the floor, after RC extraction, the worst thick-oxide
       gate is 2.98 V at power-up and 2.93 V with IREF absent, and the cell
       draws 41 µA with IREF absent. The drawn area grows from 50585 to
       75399 µm².
     - Rows ``powerup_hv_gate``, ``biasoff_hv_gate`` and ``biasoff_idd``, and
       the fault ``pb_floor_removed``, which drops the stack and must fail
       ``biasoff_hv_gate``.
   * - R22 Supply budget over 25 mA with the op-amp
     - M1 ran at 18.93 mA at tt because MN1 carries 4.5 % more than MN0 at
       its higher drain voltage, and the predicted total left out the
       op-amp. With 1.85 mA for the op-amp the total was 22.2 mA at tt.
     - medium
     - The op-amp gets 1.2 mA. ``driver`` narrows MN1 until M1's predicted
       current at tt is within 0.2 % of 18 mA (9.50 µm against MN0's 10 µm),
       and the predicted total includes the op-amp. The prediction at tt is
       18.02 mA in M1 and 20.55 mA in all. The dc bench on the schematic
       gives 17.99 mA and 20.55 mA.
     - ``tests/driver.test: driver-current-*`` (M1 and the supply total
       against the dc bench within 2 % at every corner). The 40-sample run at
       the top trim code at fast_cold is ``review:supply_budget``.
   * - R23 Op-amp input pair loads the replica loop
     - The replica loop (VTOP, XMSF, VREP, M1R, M2R) had 76 to 82 ° of margin.
       An sg13_hv_pmos input pair on VREP at L = 1 µm takes it to 55.6 to
       62.3 ° at W = 40 µm and 50.2 to 54.9 ° at W = 80 µm.
     - medium
     - The pair is 60 µm by 0.5 µm (30 µm² a device), and XCT is raised from
       1 pF to 3 pF. With 1 pF the same pair left 54.3 ° at fast_cold in a
       trial on the schematic.
     - ``tests/replica.test`` (the loop opened at XMSF's gate with the op-amp
       in place: 70.6 ° at tt, 74.6 ° at slow_hot and 66.9 ° at fast_cold)
       and the own row ``irefstep_overshoot``
   * - S1 Replica cannot hold M1R at Vx
     - M1R's gate was tied to M2R's drain near 0.8 V, so M1R's drain sat below
       0.8 V with M2R in triode while M1 sat at Vx = 1.0 V. With gds/ID of 0.3
       to 0.5 per volt (an estimate), M1 would carry 6 to 10 % (1.1 to
       1.8 mA) too much, against 1 mA left in the 24 mA worst case.
     - high
     - An sg13_hv_nmos source follower (XMSF) is placed between M2R's drain
       (VTOP) and M1R's gate (VREP), biased by a mirrored sink (XMN2). The
       first operating point at tt, with sample sizes and before the sizing
       command existed, gave 0.972 V at M1's drain and 0.947 V at M1R's
       drain, with M1 at 20.1 times M1R's current.
     - ``tests/driver.test: driver-current-*``, and ``benches/irefstep.sp``
       with the own row ``irefstep_overshoot``, which holds the overshoot of
       M1's current after a 10 % IREF step at 13 % of the step (see finding
       E9 for the reason of that limit). The peak of 22 to 28 % seen earlier on the schematic is in VREP, not
       in M1's current. The same step raises VCG slowly, which lifts the
       drains of M1 and M1R together, and the replica loop answers by
       lowering VREP.
   * - S2 Thin-oxide gates driven high when IREF arrives late
     - With VDD up and VCG at 0 V, IREF pushes 0.9 mA into the top of the
       replica stack while the VCG generator charges 10 pF with about 0.2 mA
       at most. The stack stays open for some 50 ns, its top node reaches
       nearly VDD within a few ns, and M1R's gate (rated 1.65 V) follows. The
       op-amp would take VBO and M1's gate past 1.65 V in about 17 ns.
     - high
     - Fixed. A transient of the sized schematic at fast_cold, with VDD up in
       1 µs and IREF 2 µs later, showed VREP at 2.20 V. The follower XMSF is
       now 2 µm long, so its pull-up is weak, and two stacked sg13_lv_nmos
       diodes (XMC1, XMC2) clamp VREP. They sit inside the replica loop, so
       the settled VREP moved by under 1 mV. The peak is now 1.21 V at
       fast_cold. Holding VBO low until VCG settles is left to the op-amp.
     - ``benches/powerup.sp`` with five goals at 1.65 V in
       ``signoff/driver.toml``, and the fault ``vrep_clamp_removed``
       (1.67 V at tt and 1.89 V at fast_cold without the clamp).
   * - S3 No 1.2 V source for the held-on switches
     - Every fixed mirror leg carries an sg13_lv_nmos switch held on with
       1.2 V of gate drive, but the only supply of the cell is VDD at 3.3 V,
       and GAIN and TRIM may be low. A bench can hide this with an ideal
       source, but the layout cannot. With IREF present and 1.2 V absent, the
       fixed legs are open and the IREF node rises to the compliance limit of
       its source.
     - medium
     - Not built yet. The switches come with the gain code and the trim
       register. The review proposes a 1.2 V logic supply pin, a clamp on the
       IREF node and a late 1.2 V case in the power-up bench.
     - ``review:logic_supply``
   * - S4 Gain code undefined
     - The plan gives no steps, code order or switched device for the 2-bit
       gain code. Switches under M1 degenerate it, and with gm near 0.1 S (an
       estimate) 1 Ω of switch resistance costs 0.8 dB, while the budget
       leaves 12.4 dB at slow_hot against the 12 dB limit. With the code read
       the other way round, sign-off can pass at the fixture's code while a
       user gets the lowest gain.
     - high
     - Not built yet. The gain of all four codes, the switched device and the
       switch loss must be fixed in the budget, and the binding rows must run
       at the full-gain code.
     - ``review:gain_code_definition``
   * - E1 Output instability after extraction
     - After extraction the least K was −22.0 at 9.55 GHz at slow_hot, with
       \|S22\| of 1.13 to 1.15 from 8 to 10 GHz. About 211 fF of wiring
       coupled RFOUT to X (interleaved Metal3 trunks 0.4 µm apart, Metal2
       straps 0.3 µm apart and a TopMetal2 RFOUT plane over the X trunks).
       M2 is non-inverting, so that capacitance gives a negative output
       conductance that grows with frequency. The schematic looked stable
       because the kit's hv model adds its 35 Ω gate resistance once to the
       single ``ng=160`` instance, about 100 times the resistance of the
       drawn fingers.
     - high
     - The core is redrawn so that X and RFOUT meet only inside M2's rows: X
       leaves every row to the left on its own bus, RFOUT to the right, and
       the TopMetal2 RFOUT band lies above the last row. The coupling fell to
       101 fF, nearly all of it in the rows' interleaved contact columns. The
       netlist writer gives M2 one instance per finger, so the schematic
       carries the drawn gate resistance, and a 10 Ω rppd (XRG, 20 µm by
       0.5 µm) feeds M2's gates. ``driver`` sizes XRG and the shunt feedback
       together in admittance runs that add 0.75 fF per M2 finger from RFOUT
       to X, for K of at least 1.05 and \|Δ\| under 1 at every corner.
       Both cells are extracted with wire resistance.
     - The sp bench prints ``k_min``, ``delta_max`` and ``mu_min`` at every
       corner, and the own row ``mu`` holds μ at 1 or more.
       ``tests/stability.test`` checks the bench's own K, \|Δ\| and μ lines
       against attenuators and an active two-port whose figures follow in
       closed form, and
       ``tests/driver.test: driver-rf-*`` checks the predicted gain, input
       conductance and K against the sp bench with the same allowance.
   * - E2 Replica tracking after RC extraction
     - With wire resistance extracted, the supply current rose 7.1 % and M1's
       current 7.7 % at tt (VBO up 22 mV). M1R's source sat 13.5 mV above
       M1's sources, because the bias block's own return current (about
       1.35 mA) ran along the 1.2 µm Metal4 VSS bus and round the Metal1
       guard ring to the pin. MP1's source also sat 1.35 mV below MP0's on
       the VDD bus at fast_cold.
     - medium
     - M1R's source leaves on a sense wire of its own that lands on the
       core's VSS bus, where M1's sources return, and carries only M1R's
       current. The bias block's VSS has a return of its own to the pin, and
       the VDD bus is twice as wide.
     - The dc bench prints ``im1_ma`` (M1's drain current through a probe in
       the fixture's feed). The extracted cell agrees with the schematic
       within 0.92 % in supply current and in M1's current at all three
       corners when E2 was mended, and within 0.2 % in the run listed below.
   * - E3 Floating nets in the extracted driver
     - The extracted ``bocamp_driver`` holds one floating net for every rppd
       (XRF, XRB, XRG and the op-amp's XRZ). Each is the resistor's own body, which Magic
       extracts as a node with coupling capacitance only (for XRF 0.52 fF to
       NF, 0.33 fF to RFOUT, 0.21 fF to RFIN and about 10 fF to VSS), and
       sign-off ties it to ground through 1e15 Ω.
     - low
     - Not removed. The body is the resistor itself, and no drawn wire can
       give the extracted node a conductive path, so this is a limit of the
       extraction and stands as the ``tool:`` row
       ``pex:floating_rppd_bodies``. The bench ``bodies`` stands in for it.
       It moves each body's capacitance half to each head of its resistor and
       runs the sp bench on both netlists. In ``signoff sim`` runs of commit
       2f53d21 the least gain fell by 0.119, 0.103 and 0.135 dB (tt,
       slow_hot, fast_cold), K by 0.009, 0.016 and 0.007, and μ did not
       move, because its least value lies at 0.1 GHz. The figure is
       pessimistic. The kit's rppd model already holds the body's
       capacitance to substrate (8.2 fF for XRF against 10.3 fF extracted to
       VSS), and that share is moved as well. Moving only the coupling to
       other nets cost 0.047 dB at tt.
     - The bench ``bodies`` with the own rows ``bodies_gain`` and
       ``bodies_mu`` (the gain and μ rows' limits on the moved netlist) and
       the stretch row ``bodies_stability``, and ``tests/bodies.test`` for
       the netlist rewrite (splits checked in both line orders, a closed-form
       capacitance after the move, and every refusal)
   * - E4 Planted CS width fault after the repair
     - With M1 at half width the redrawn and damped stage still gave
       12.02 dB at slow_hot, so the gain row passed by 0.02 dB and the
       ``cs_width_halved`` fault was not caught. The feedback search already
       stops at the feedback of the most gain, so no stronger design was left
       to try.
     - medium
     - None. The design was not weakened to catch the fault. With M1
       re-centred at 18 mA (finding R22) and the op-amp in the cell, the
       halved M1 gives 11.80 dB at slow_hot after extraction, so the gain row
       catches the fault again, by 0.2 dB.
     - The fault ``cs_width_halved`` in the sign-off run
   * - E5 Metal1 current in XM1's contact columns
     - Each inner contact column of XM1 serves two fingers, and its current
       leaves only through the Via1 cuts onto the straps of its net. With the
       straps in two pairs of bands, the longest run from the active's edge
       to a cut group was 1.545 µm of a 5.02 µm finger, so at M1's largest
       predicted current of 19.3 mA (fast_cold) the worst column carried
       0.297 mA against the 0.26 mA that the kit's technology LEF allows a
       0.26 µm Metal1 column (the generator's check run on the old banding). A comment in the generator had
       claimed 0.45 mA per finger against 0.36 mA per column.
     - medium
     - The generator now checks every XM1 column and cut against the LEF's
       DC current densities and draws the fewest strap bands that pass. The
       committed core has 5 bands (source, drain, source, drain, source),
       with 0.2230 mA in the worst column and 0.242 mA in the worst cut at
       19.3 mA, and 0.2121 mA and 0.2304 mA at the re-centred 18.36 mA. The
       core's VSS strap to the pin is checked against 2 mA/µm per layer.
     - ``tests/layout.test: layout-column-*, layout-cut-*, layout-strap-*``
       hold each limit from both sides, and ``layout-column-closed-form``
       checks the worst column against its closed form.
   * - E6 VBO bypass shrunk to 55 %
     - A random fault draw at review shrank the bypass XCBO to 55 % with the
       views rebuilt, and only ``rebuilt`` noticed, because the ideal buffer
       of the old fixture hid VBO from every bench.
     - low
     - No row catches it, and none needs the bypass at that size. The case
       was run once on the schematic with the op-amp in place and XCBO at
       5.5 pF. Every row held at every corner: gain 19.43, 16.89 and
       21.43 dB (tt, slow_hot, fast_cold), zbias 26.9, 33.8 and 22.0 Ω, pm
       82.1, 80.7 and 83.8 °, M1's peak gate voltage at power-up 1.29, 1.23
       and 1.34 V, and the IREF step overshoot under 0.8 %. XCBO is the
       op-amp's load, so a smaller one raises the margin. At 10 MHz its
       reactance is kΩ beside the op-amp's tens of ohms, and at RF the 10 nH
       inductor's 120 Ω reactance lies in series with it. The bypass is kept
       at 10 pF, because the op-amp was sized for it, and ``rebuilt`` holds
       the committed size.
     - ``rebuilt`` (the committed params against the sizing)
   * - E7 False operating point in a mismatch sample
     - In one clean-clone CI run, mismatch sample 23 of the dc bench settled
       at VBO = 25.4 V, far above the supply, and printed −606 mA, so the idd
       row failed. The same sample gave 21.67 mA in another run, whose
       extracted netlist numbered its nodes differently. The deck of the
       failing run gives the same false point again when run alone.
     - medium
     - Every bench that starts from an operating point sets ``.nodeset`` on
       VBO and VOA at 0.75 V, near VREP at every corner. The failing deck then
       settles at 21.67 mA. A nodeset is only the solver's first guess, so
       it cannot hold a node that the circuit moves.
     - The idd row over 40 samples in the sign-off run
   * - E8 Vx without a bound
     - In a review run on commit 2f53d21, XMP2 at half its width lowered VCG
       from 2.245 V to 1.551 V and Vx from 1.016 V to 0.447 V, which leaves
       M1 at the edge of triode. The gain still held 13.62 dB at slow_hot,
       and only the comparison of the committed views noticed.
     - medium
     - Vx is held between two own rows on the dc bench, 0.70 V and 1.15 V,
       both derived by ``studies/vx_bounds.tcl`` on the schematic of commit
       2f53d21 (one run of 37 minutes).

       The floor keeps M1 saturated at the class-A peak, twice the bias
       current. From the tables, M1's saturation voltage there is 0.458,
       0.499 and 0.442 V (tt, slow_hot, fast_cold), and X falls by 0.162,
       0.182 and 0.145 V as M2's Vgs rises with the current. The sum is
       largest at slow_hot, 0.681 V, and the row is set at 0.70 V. A
       transient at the drive that a +8 dBm output P1dB needs confirms it:
       there the least v(X) meets M1's saturation voltage at a DC Vx of
       0.604, 0.632 and 0.579 V. At each corner's own P1dB drive, M1's
       current peaks at 3.1 to 3.6 times its bias and M1 reaches its
       saturation voltage at the nominal Vx, so the floor guards the
       class-A range up to the specification's +8 dBm, not the drive at
       P1dB itself.

       The ceiling keeps M1's peak drain voltage within the 1.65 V of the
       thin oxide (SG13G2 Process Specification, section 2.1) at the P1dB
       drive. In settled transients at each corner's P1dB (+14.2, +12.9 and
       +15.2 dBm at the output) v(X) rises 0.467, 0.464 and 0.464 V above its
       DC value, while M1's drain-to-gate voltage peaks at only 1.00 to
       1.11 V, so Vds sets the limit. 1.65 V less 0.467 V is 1.183 V, and
       the row is set at 1.15 V, which also covers the 76 to 81 mV rise of
       VCG under drive that the runs show. The cause of that rise is not
       found. Past the P1dB drive the ceiling does not hold: at 0 dBm of
       input, 7 dB past the input P1dB at tt, M1's drain-to-gate voltage
       reaches 1.67 V at tt and 1.73 V at slow_hot, whatever Vx is
       (``miss:overdrive_m1_vdg``).

       The planted fault ``vcg_mirror_halved`` halves XMP2 in the committed
       params. On the schematic it gives Vx of 0.427, 0.453 and 0.405 V,
       0.25 V or more under the floor.
     - The own rows ``vx_low`` and ``vx_high``, and the fault
       ``vcg_mirror_halved``, which must fail ``vx_low``
   * - E9 Reason of the step-overshoot limit
     - The 13 % limit of ``irefstep_overshoot`` was given as the step
       overshoot of a second-order loop with the 55 ° of the pm row. The
       loop is not second-order. In a review run on commit 2f53d21, a 1 mV
       step at the follower overshot 9.7 % at tt, where Tian's probe reads
       68.5 °, against 2.3 % for a two-pole loop with that margin.
     - low
     - The limit stays at 13 %, with a reason that does not rest on the loop's
       order. The step is 10 % of IREF, so 13 % of it lets M1 run at most
       1.3 % past its final current (0.23 mA at 18 mA) while the loop
       settles. The supply budget's reserve of 3.75 mA takes that, and a
       loop that rings harder than this is caught before it eats into the
       reserve.
     - The own row ``irefstep_overshoot`` (4.18 % at slow_hot in the run
       listed below)
   * - E10 Supply current under drive
     - A single-tone study of the extracted cell (commit 2519649) drew
       25.2 mA at fast_cold at 0.8 dB of compression.
     - low
     - The guide says ``idd_ma`` is read at rest.
     - No bench reads it under drive
   * - E11 False operating point
     - In the project's CI run of commit 947c35c, one mismatch sample of the
       dc bench read −619 mA for ``idd_ma``, and ``iq_spread`` read 20.7. The
       same commit passed on this machine, and that run's folders were not
       kept, so its node voltages were not read. ``studies/op_order.tcl`` then
       reran the 43 dc runs of a sign-off run of the same layout on 20
       shuffled line orders of the extracted netlist. Newton from the bias
       guess settled on a false point in 5 of the 860 runs, with VBO at
       −35.2 to −36.0 V, 238 to 241 mA and xdut.x2_nz near −1e16 V.
     - high
     - Every sign-off simulation skips the first Newton solve
       (``noopiter``), which gave the true point in all 860 runs of the same
       study. ``checks/rails.tcl`` fails every bench but powerup and bodies
       on a node more than 0.1 V outside 0 to VDD at its operating point.
     - ``tests/rails.test``, and the rails check after every run of those
       benches

Figures after RC extraction
---------------------------

The figures below come from the sign-off run and the ``signoff sim`` runs of
the change that put the bias op-amp into the cell, with every cell extracted
with wire resistance. Gain, K, \|Δ\| and μ are from the sp bench, the currents
and Vx from the dc bench at the nominal sample, zbias from the zbias bench and
the margin and crossing from the loop bench. The schematic columns use the
same benches with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - K
     - \|Δ\|
     - μ
     - Supply (mA), schematic / extracted
     - M1 (mA), schematic / extracted
     - Vx (V), extracted
     - zbias (Ω)
     - pm (°) at ugf (MHz)
   * - tt
     - 16.95
     - 1.654
     - 0.841
     - 1.0010
     - 20.55 / 20.56
     - 17.99 / 18.04
     - 0.991
     - 31.96
     - 68.5 at 46.6
   * - slow_hot
     - 14.50
     - 1.894
     - 0.843
     - 1.0012
     - 20.06 / 20.06
     - 17.56 / 17.59
     - 1.066
     - 40.62
     - 67.8 at 37.9
   * - fast_cold
     - 19.17
     - 1.488
     - 0.838
     - 1.0008
     - 21.09 / 21.09
     - 18.47 / 18.53
     - 0.915
     - 25.54
     - 69.3 at 58.5

μ stays near 1 at every corner because its least value is at 0.1 GHz, where
the output match's series block leaves the output port nearly lossless
(\|S22\| near 0.999). The schematic gives 19.18, 16.66 and 21.23 dB of gain, so
extraction costs about 2.1 dB. Where that loss goes has not been broken down.
On the schematic the loop has 76.2, 74.9 and 77.6 ° at 53.7, 42.9 and
68.8 MHz, so extraction costs it 7 to 8 ° and 12 to 15 % of its crossing
frequency, and zbias rises from 27.0, 34.0 and 22.0 Ω by 3.5 to 6.7 Ω. An
earlier sizing whose zbias goal left 10 Ω for extraction gave 47.4 Ω at
slow_hot after extraction, so the goal
of ``opamp`` is now 35 Ω. In the sign-off run, the largest supply current of
the 40 mismatch samples at tt was 21.91 mA, the σ/mean of the supply current
was 2.87 %, against 2.64 % before the op-amp, whose offset adds to the spread.
The overshoot of M1's current after the 10 % IREF step was at most 4.18 %
(slow_hot), against 0.28 % before XCT was raised to 3 pF. The op-amp cell is
7,138 µm² and the driver cell 50,585 µm², so the area stretch row is missed.

Cases that held
---------------

The reviewers recomputed several budgets of the plan with ideal elements, not
with a project testbench, and these held:

- IMD3 is near −60 dBc at 0 dBm per tone with an ideal gate drive, far inside
  the −30 dBc limit.
- Output P1dB stays above +10 dBm at slow_hot with an ideal gate drive and the
  Q = 10 output match.
- The gate-bias node impedance is 21 to 24 Ω at 10 MHz.
- M1's peak Vds is 1.27 V at fast_cold under the two-tone drive, below the
  1.65 V rating of the thin oxide.
- 30 pF of MIM takes about 20,000 µm², half of the 40,000 µm² area stretch row.

Two suspected faults proved not to be faults. The cascode still carries 95 %
of the 36 mA class-A peak with its drain at 0.92 V, well below the lowest drain
voltage of 1.50 V at slow_hot, so its knee is never reached. With Cc removed
the loop keeps a margin of only 25.6 ° at 292 MHz, so the Miller fault is
caught, provided that the loop bench sweeps past 300 MHz.

Every case of the second review is a row of the table above.
