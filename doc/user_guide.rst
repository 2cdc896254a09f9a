bocamp-sizer user guide
=======================

The driver cell
---------------

``bocamp_driver`` is a linear cascode RF driver for 1.8 to 2.3 GHz on IHP
SG13G2. Its core, ``bocamp_cascode``, places M1 (sg13_lv_nmos, L = 0.13 µm) as
the common-source device under M2 (sg13_hv_nmos, L = 0.6 µm) as the
common-gate device. M2's gate is held at VCG, which a diode-connected
sg13_hv_nmos (M2B) on an rppd resistor generates from a mirrored copy of IREF.
VCG therefore tracks M2's threshold and body effect, and it collapses when IREF
is absent.

The bias current is set by a wide-swing replica of the core. A mirrored copy of
IREF flows through M2R over M1R, each a fraction of its main device at the same
L, with M2R's gate on VCG so that M1R works at the same drain voltage (Vx) as
M1. A source follower (XMSF) drives M1R's gate from the top of the stack, and
that gate voltage is VREP. When M1's gate is held at VREP, M1
carries the replica current scaled by the device ratio N = 20. The follower is
2 µm long, and two stacked sg13_lv_nmos diodes (XMC1, XMC2) clamp VREP. When
IREF arrives after VDD, the replica current reaches the stack before VCG has
risen, and without the clamp VREP would pass the 1.65 V rating of the
thin-oxide gates.

The cell also contains the bypass capacitors of VCG, VBO and the top of the
replica stack, and a shunt feedback of rppd in series with cap_cmim from RFOUT
to RFIN. Every capacitor is a cap_cmim and every resistor an rppd. The matching
inductors are outside the cell.

M2's gates are fed from VCG through XRG, a short and wide rppd inside the core.
It damps the common-gate stage at high frequency. M2 is non-inverting, so any
capacitance from RFOUT back to its source node X is positive feedback, and with
the gates held hard at VCG it gives a negative output conductance that grows
with frequency. The core is drawn so that X and RFOUT meet only inside M2's
rows. Each row's source strap leaves to the left on an X bus and each drain
strap to the right on an RFOUT bus, and the TopMetal2 RFOUT band lies above the
last row. What remains is the coupling of the interleaved contact columns inside
the rows, 101 fF or about 0.63 fF per finger in the rc extraction of the
redrawn core (design review, finding E1).

The bias op-amp ``bocamp_opamp`` holds M1's gate at VREP. It is a Miller
two-stage op-amp wired as a follower, with VREP on its non-inverting input and
VBO on its inverting input. Its output is the pin VOA, which you join to VBO
outside the cell, and VBO reaches RFIN through the external 10 nH bias
inductor. The op-amp has an sg13_hv_pmos input pair over an sg13_hv_nmos
mirror, an sg13_hv_nmos second stage and an rppd nulling resistor in series
with a cap_cmim Miller capacitor. Its tail and its second-stage load are
sg13_hv_pmos devices on PB, the gate line of the IREF mirror, so the op-amp is
off while IREF is absent and nothing in it pulls VBO towards the supply. It is
drawn in its own ptap1 ring next to the replica stack. The planned bias trim
and its register are not built yet.

The op-amp's load is everything on VBO: the on-chip bypass, the bias inductor
with its Q = 10 resistance, M1's gate, the input match to the 50 Ω port and the
shunt feedback. The inductor and the gate resonate near 1.3 GHz, and the loop
crosses unity between 35 and 70 MHz. The loop is probed between VOA and VBO,
where every path of the bias loop passes, including the one from RFIN through
M1, X and M2's gate capacitance into VCG and back to VREP.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - Gate of M1, which is both the RF input and the gate-bias node.
   * - RFOUT
     - output
     - Drain of M2. Its DC is fed from the supply through the external output
       inductor.
   * - VBO
     - input
     - Gate-bias node, bypassed on chip and the op-amp's inverting input. It
       reaches RFIN through the external 10 nH bias inductor.
   * - VOA
     - output
     - Op-amp output. Join it to VBO outside the cell. The loop bench opens
       the join to probe the loop.
   * - IREF
     - input
     - Reference current of 100 µA, sunk into the cell.
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - Ground

Corners
~~~~~~~

Every figure is judged at the three corners of the specification. The tool
reads them from the ``[[corner]]`` tables of the locked limits file
``signoff/driver.limits.toml``, the same file that ``signoff`` reads, so the
table below only repeats that file.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS section
     - Temperature
     - VDD
     - Resistors and capacitors
   * - tt
     - mos_tt
     - 27 °C
     - 3.3 V
     - typical
   * - slow_hot
     - mos_ss
     - 85 °C
     - 3.135 V
     - wcs
   * - fast_cold
     - mos_ff
     - −40 °C
     - 3.465 V
     - bcs

A temperature outside −40 to 125 °C is refused, both in a corner of the limits
file and in a table build. That is the range the kit's diode and HBT model
files state, and its MOS model files state none.

Building the tables
-------------------

The sizing reads gm/ID tables that ``bocsize`` builds with ngspice from the
kit's models. ``PDK_ROOT`` must name the folder that holds ``ihp-sg13g2``, and
ngspice and ``setpriv`` (util-linux) must be on ``PATH``. To build the tables of
one device at the specification corners, you run::

    bin/bocsize lut build -dev sg13_lv_nmos

The device can be sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos.
Without ``-corners``, the command builds the sections and temperatures of the
specification corners (mos_tt@27 mos_ss@85 mos_ff@-40). Each entry of
``-corners`` is a MOS section of the kit's corner library, taken at the
temperature of the specification corner that uses it, or a section with its
temperature appended (for example ``mos_ss@-40``), as the crossings need. The
sections mos_sf and mos_fs are used by no specification corner, so they always
need a temperature. You can give a list in quotes or braces::

    bin/bocsize lut build -dev sg13_hv_nmos -corners {mos_tt mos_ss@-40}

One table is written for each section and temperature, as
``build/lut/DEVICE/SECTION_TEMP.tsv`` under the folder in which the command
runs (for example ``build/lut/sg13_lv_nmos/mos_ss_85.tsv``). To see these paths
without running anything, you run::

    bin/bocsize lut paths -dev sg13_lv_nmos

The Makefile takes its table names from ``lut paths``, so ``make`` depends on
the tables themselves. When a table of a device is missing or older than
``lib/bocsize/lut.tcl``, ``make`` builds the tables of that device again.

Each table is simulated on one 10 µm finger at each channel length of the
device, swept over Vgs, Vds and Vsb, with currents, conductances and
capacitances per µm of width. Its header names the kit release, the ngspice
version, the device, the section, the temperature and the grid. The stored cgg
and cgd include the overlap parts, because the model's own cgg and cgd are
intrinsic only. The stored cdd is taken from Im(Y22) of an AC run at 100 MHz,
because the model's cdd reports a split of the channel charge that differs from
the one it stamps.

A build prints a line as each run starts and ends. Each build runs in a folder
of its own, ``build/lut/DEVICE/run_SECTION_TEMP-PID``, which is removed when the
table is written. A table is replaced only when its new version is complete, so
a failed or stopped build leaves the old table in place. A failed run keeps its
folder for you to read, and a stopped build leaves its folder behind too, which
you can delete. ngspice is started through ``setpriv``, so that it stops when
``bocsize`` is stopped.

Sizing the driver
-----------------

To size the driver cell, you run::

    bin/bocsize driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m

``-cs`` and ``-cg`` name the devices of M1 and M2, which must be sg13_lv_nmos
and sg13_hv_nmos. ``-vdd`` is the supply (2.5 to 3.6 V) and ``-idd`` is the
supply current budget of the cell (1 to 100 mA). Numbers can carry the usual
SPICE suffixes (25m, 0.45n, 1meg). The command reads the tables of
sg13_lv_nmos, sg13_hv_nmos and sg13_hv_pmos at the three corners, and a table
that is missing is built first. It then runs short ngspice simulations of the
sized cell and writes these files into the folder named by ``-out`` (default
``build/cells`` of the folder in which you run it):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - File
     - Contents
   * - ``bocamp_cascode.spice``, ``.sym``, ``.params.tcl``
     - Netlist, xschem symbol and sizes of the cascode core
   * - ``bocamp_driver.spice``, ``.sym``, ``.params.tcl``
     - Netlist, xschem symbol and sizes of the top cell
   * - ``bocamp_match.spice``
     - Lumped input and output match
   * - ``bocamp_driver.predicted``
     - Predicted figures at each corner

The match file holds the input and output networks as the subcircuits
``bocamp_match_in`` and ``bocamp_match_out``, which the bench fixture places
around the cell. Every inductor in it is an inductance L in series with a fixed
resistance of 2π · 1.95 GHz · L / 10, so its Q is 10 at band centre.

A sizing run never writes the committed views in ``cells``. After a sizing
change, ``make update-cells`` runs both sizing commands into ``build/cells``
and copies the rebuilt views into ``cells``.

The examples below are from the sizing run for 3.3 V and 25 mA that the
Makefile runs, whose predictions are committed as
``cells/bocamp_driver.predicted``.

Device sizes
~~~~~~~~~~~~

The command first prints the budget target for M1 (explained under "Supply
budget" below) and the sizes of the main pair::

    driver: M1 current 18.00 mA of 25.00 mA, reserve 3.75 mA
    driver: M1 sg13_lv_nmos L 0.13 um, gm/ID 6.0 1/V, Vgs 0.727 V, 40 fingers of 5.02 um
    driver: M2 sg13_hv_nmos L 0.60 um at Vsb 1.00 V, gm/ID 5.0 1/V, Vgs 1.232 V, 160 fingers of 7.08 um

Both devices are sized from the tt tables at the budget target. M1 works at
gm/ID = 6 with Vds equal to the 1.0 V target for Vx. M2 works at gm/ID = 5 with
its source at Vx, so it is read at Vsb = 1.0 V, and with Vds = VDD − 0.3 V − Vx,
where 0.3 V is allowed for the drop in the output feed. Each line gives the Vgs
at that gm/ID, the finger count and the finger width, rounded to 0.01 µm. The
finger counts are N times those of the replica devices (M1R has 2 fingers and
M2R 8), and the replica devices use the same finger widths.

M2's finger width is never wider than 10 µm, the finger width at which the
tables were taken. When gm/ID = 5 asks for wider fingers, the command prints a
line such as ``driver: M2 fingers of W um held to 10.00 um, the finger width of
the tables, so M2 runs denser than gm/ID 5.0 1/V`` and draws 10 µm fingers, so M2
then works at a higher current density and a lower gm/ID than its target. The
run for 3.3 V and 25 mA asks for 7.08 µm and prints no such line.

Gate resistor and feedback search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate resistor XRG and the shunt feedback are found by two nested searches.
XRG is 20 µm wide, and its length is tried from 0.5 µm up to 3.0 µm. For each
length, the command prints one line for each admittance run::

    driver: admittance run at tt with XRG of 10.0 ohm
    driver: admittance run at slow_hot with XRG of 10.0 ohm
    driver: admittance run at fast_cold with XRG of 10.0 ohm

An admittance run is an ngspice simulation of the sized schematic without its
feedback branch at one corner. It finds the DC operating point and the two-port
Y from 1.8 to 2.3 GHz and from 0.1 to 10 GHz. VBO is held at VREP by an ideal
buffer that stands in for the op-amp in the deck, and the port blocks and the supply choke are ideal. The
choke feeds RFOUT through a resistor that drops 0.3 V at M1's budget current,
and the 10 nH bias inductor carries its Q = 10 resistance. The resistor values
in these lines and below come from an rppd calibration run at res_typ at the
start of each sizing run.

The command then prints the load line, the load resistance at which a sine of
M1's budget current in amplitude delivers 12 mW, and tries each feedback
resistor Rf of a fixed list from 5000 down to 560 Ω with a 3 pF cap_cmim::

    driver: load line 74.1 ohm; feedback search (worst corner figures)
      Rf   5000 ohm: gain 16.92 dB, gin   1.19 mS, K 1.298, |delta| 0.919
      Rf   4000 ohm: gain 16.87 dB, gin   1.29 mS, K 1.238, |delta| 0.921
      Rf   3301 ohm: gain 16.78 dB, gin   1.39 mS, K 1.197, |delta| 0.922
      ...
      Rf   1000 ohm: gain 15.06 dB, gin   2.20 mS, K 1.055, |delta| 0.928
      Rf    819 ohm: gain 14.62 dB, gin   2.37 mS, K 1.045, |delta| 0.927  (not unconditionally stable with the margin)
      Rf    680 ohm: gain 14.19 dB, gin   2.56 mS, K 1.040, |delta| 0.924  (not unconditionally stable with the margin)
      Rf    560 ohm: gain 15.42 dB, gin   2.77 mS, K 0.900, |delta| 0.997  (not unconditionally stable with the margin)
    driver: XRG 10.0 ohm (w 20.0 um, l 0.50 um) with Rf 5000 ohm

Each candidate line gives the value of the rppd as drawn. Its length is rounded
to 0.01 µm, so a 3300 Ω target is drawn as 3301 Ω. For each candidate, the
match is synthesised at 1.95 GHz from the tt admittances with the feedback
added, and its output network presents the load line to RFOUT. The same match
and feedback are then applied to the admittances of every corner, with the
rppd and MIM values taken at 1.1 times typical at wcs and 0.9 times at bcs. The
line gives the worst figure over the three corners:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Figure
     - Meaning
   * - gain
     - Least S21 from 1.8 to 2.3 GHz, with the lumped match between 50 Ω ports
   * - gin
     - Least input conductance at RFIN from 0.1 to 10 GHz, with the output
       matched into 50 Ω
   * - K
     - Least Rollett K from 0.1 to 10 GHz
   * - \|delta\|
     - Largest \|Δ\| from 0.1 to 10 GHz

A candidate passes when gin is at least 0.5 mS, K is at least 1.05 and \|Δ\| is
under 1 at every corner. Otherwise its line ends with the reason, which is
either "input conductance below the margin" or "not unconditionally stable with
the margin". When no match can be synthesised, the line reads ``no match``
with the reason. The sign-off row ``gin`` only asks for more than 0, and the
specification's stability row asks for a K of at least 1. The margins leave
room for the extraction and the wiring, which the admittance runs only
approximate.

Of the candidates that pass, the command keeps the one with the most gain and
prints the chosen XRG and Rf. When no candidate passes, it prints
``driver: no feedback keeps gin above 0.5 mS, K above 1.05 and |delta| below 1
with XRG of R ohm`` and tries the next longer XRG. When no length up to 3.0 µm
leaves a candidate that passes, the command stops with an error.

The admittance runs model M2 as it is drawn. The netlist writer gives M2 one
instance per finger (``XM2_1`` to ``XM2_160``), each with the source and drain
areas of the shared diffusion of its row. The kit's hv model adds its 35 Ω gate
resistance once per instance, so a single instance with ``ng=160`` would carry
about 100 times the gate resistance of the drawn fingers and hide the output
instability. The admittance runs also add 0.75 fF per M2 finger from RFOUT to X
for the wiring coupling that the drawn rows keep. That capacitor is in the
sizing's own decks only, never in the cell.

Predictions
~~~~~~~~~~~

After the search the command re-centres M1 at its target, checks the input
network against the ``gatebias`` preset of the op-amp, runs the admittance
again on the final sizes and prints its predictions at each corner::

    driver: M1 18.942 mA at tt with MN1 of 10.00 um (+5.23 % against the 18.00 mA target)
    driver: M1 18.017 mA at tt with MN1 of 9.50 um (+0.09 % against the 18.00 mA target)
    driver: RFIN capacitance 1.87 pF, block 20.0 pF, series 11.61 nH, Rf 5000 ohm, Cf 3.00 pF within the gatebias preset

    driver: predictions (tables for DC, admittance runs and lumped match for RF)
      corner       M1 mA   gm mS    Vx V   VCG V total mA  gain dB   gin mS   K min |D| max  mu min op Vx V
      tt           18.02   108.0   0.988   2.212    20.55    19.31     1.27    1.41   0.921  1.0010   0.988
      slow_hot     17.74    93.4   1.054   2.372    20.24    16.74     1.19    1.55   0.921  1.0012   1.064
      fast_cold    18.36   120.4   0.916   2.047    20.94    21.46     1.38    1.31   0.917  1.0008   0.913

MN1, which sets the current of the PB leg, works at a drain voltage of VDD
minus MP0's Vsg, while its diode MN0 sits at its own Vgs (2.07 V and 1.06 V at
tt). Channel-length modulation lifts the PB leg about 5 % above IREF, and every
leg mirrored from PB follows it, the op-amp included. The command therefore
narrows MN1 until M1's predicted current at tt is within 0.2 % of its target,
with each finger a multiple of 10 nm.

The preset check stops the command when the RFIN capacitance (M1's gate from
the lowest frequency of the admittance runs with the bias inductor's branch
taken out, the largest over the corners, plus the match's shunt capacitor), the input DC block, the match's series
inductor, the feedback resistor or the feedback capacitor leaves the bounds for
which the op-amp was sized (see "Sizing the op-amp"). It also stops when PB's
diode is not at the preset's 5 µA/µm and 1 µm.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Column
     - Meaning
   * - M1 mA
     - M1's DC current, predicted from the tables through the drawn mirrors
       and the replica
   * - gm mS
     - M1's transconductance at that current
   * - Vx V
     - The cascode node voltage X, predicted from the tables
   * - VCG V
     - M2's gate voltage from the generator branch, predicted from the tables
   * - total mA
     - The cell's supply current (IREF, the PB leg, the generator, the
       replica, the follower, M1 and the op-amp at its share of PB's current)
   * - gain dB
     - Least S21 from 1.8 to 2.3 GHz, with the chosen feedback and match
   * - gin mS
     - Least input conductance at RFIN from 0.1 to 10 GHz
   * - K min
     - Least Rollett K from 0.1 to 10 GHz
   * - \|D\| max
     - Largest \|Δ\| from 0.1 to 10 GHz
   * - mu min
     - Least Edwards–Sinsky μ from 0.1 to 10 GHz
   * - op Vx V
     - Vx at the DC operating point of the admittance run at that corner

The column "op Vx V" lets you compare the table prediction in "Vx V" with a
simulation of the sized schematic, in which an ideal buffer of the deck stands
in for the op-amp. The file ``bocamp_driver.predicted`` holds the same
columns except "op Vx V", each named with its unit (``im1_ma``, ``vx_v``,
``vcg_v`` and so on). The command stops with an error when M1 would leave
saturation at any corner at twice its bias current, the peak of a class-A
swing.

Supply budget
~~~~~~~~~~~~~

Last, the command prints the supply budget at tt::

    driver: supply budget at tt
      M1 (main stack)         18.02 mA
      replica stack            0.89 mA
      VCG generator            0.20 mA
      IREF and its mirror      0.20 mA
      replica follower         0.05 mA
      op-amp                   1.19 mA
      reserve (15 %)           3.75 mA
      total without reserve   20.55 mA of 25.00 mA
      at the top trim code    21.97 mA (trim span -10 % to +7.5 % on the replica mirror)

The first line of the whole output (``M1 current 18.00 mA``) is the budget
target. M1 is designed for 18 mA, the class-A current for +10 dBm at the
drain. The fixed branches (1.2 mA for the op-amp, 2 × IREF, 0.2 mA for the
generator and 50 µA for the follower) are taken from 0.85 × Idd, and when the
rest divided by 1 + 1/N is less than 18 mA, M1 gets that instead. The replica
current is then rounded down to whole legs of the replica mirror MP1, each a
quarter of IREF, and M1's target is N times that. For 25 mA, MP1 gets 36 legs
of 25 µA, which is 0.9 mA, and the target is 18.00 mA.

The budget gives the prediction after MN1 is re-centred. The op-amp line is the
preset's 1.2 mA scaled by PB's predicted current against IREF. "total without
reserve" is the predicted total, including the op-amp, against ``-idd``, and
``tests/driver.test`` holds it within 2 % of the dc bench at every corner. "at
the top trim code" adds 7.5 % of the M1 and replica currents at tt to it, which
is the highest code of the planned bias trim (−10 % to +7.5 % on the replica
mirror). The trim register is not built yet.

Files and run folder
~~~~~~~~~~~~~~~~~~~~

The command ends with the list of files that it wrote, the run folder and its
duration. Each run works in ``build/driver/run-PID``, with the rppd calibration
in ``rppd`` and the deck, log, operating point and admittances of each corner
in a folder named by the corner. When the run succeeds, the folder becomes
``build/driver/last``, and the line ``driver: decks and logs of this run in
…/build/driver/last`` names it. A run that fails after its simulations have
started names its ``build/driver/run-PID`` folder in the error and leaves it for
you to read. You can delete it.

Topology and params files
~~~~~~~~~~~~~~~~~~~~~~~~~

``lib/bocsize/topology.txt`` lists the ports and devices of each cell once.
The netlist writer, the symbol writer and the layout generators all read it.
The params files are the only source of sizes. The netlist writer and the
layout generators take every size from them, so a changed size changes the
schematic and the layout together. The cascode's params also carry ``m1_id``,
M1's largest predicted DC current over the corners in amperes, which the layout
generator uses for its metal current checks.

Each generated file names its generator in its header. Do not edit these
files, but change the sizing and run the command again. To write the netlists
and symbols of a folder again from its params files without sizing, you run
``bin/bocsize driver -views FOLDER`` and ``bin/bocsize opamp -views FOLDER`` (``make views`` runs both for ``cells``).

Layout current checks
~~~~~~~~~~~~~~~~~~~~~

The layout generator checks M1's DC current against the ratings of the kit's
technology LEF (DC current density, average): 1 mA/µm of Metal1, 2 mA/µm of
Metal2 to Metal5 and 0.4 mA per Via1 cut. Each inner contact column of XM1
serves two fingers. Its current enters evenly along the active and leaves only
through the Via1 cuts onto the Metal2 straps of its net, so the worst Metal1
segment is the longest run from the active's edge, or half a gap, to a cut
group. The generator bands the XM1 straps across the finger, source first, and
draws the fewest bands that keep every column and cut within its rating. For
the committed params (``m1_id`` of 18.36 mA, 40 fingers of 5.02 µm) it draws 5
bands, with 0.2121 mA in the worst column against 0.26 mA and 0.2304 mA in the
worst cut against 0.4 mA. When no banding fits, the generator stops and names
the column or cut and its current. The core's 16 µm VSS strap to the pin, on
Metal2 and Metal3, is checked the same way against 64 mA.

Substrate ties
~~~~~~~~~~~~~~

Every N+Activ outside an NWell must lie within 20 µm of a substrate tie (rule
LU.b of the kit's layout rules, section 7.2). The core's guard ring does not
reach the middle of M2's rows, so the generator places ptap strips in the gaps
between M2 rows. Each strip sits between one row's poly ends and the next row's
gate strap, keeps its pSD 0.45 µm from the gates below it, and joins the ring's
Metal1 on the right, where no other Metal1 runs. The generator adds strips, each
in the gap that leaves the least N+Activ uncovered, until every N+Activ lies
within 19 µm of a tie, and it stops with the place of the N+Activ that no strip
can reach. The committed params get one strip, between the first and second
row, and ``make latchup`` then finds the furthest N+Activ of the core 16.80 µm
from a tie.

Sizing the op-amp
-----------------

To size the bias op-amp, you run::

    bin/bocsize opamp -topology two_stage -load gatebias -pm 60

``-topology`` is ``two_stage``, and ``folded_cascode`` is refused because that
rival design is not built yet. ``-load`` names the load preset, and
``gatebias`` is the only one. ``-pm`` is the least phase margin in degrees
(45 to 80, default 60) that the op-amp must hold over the whole preset at every
corner. The command reads the sg13_hv_nmos and sg13_hv_pmos tables and writes
``bocamp_opamp.params.tcl``, ``.spice``, ``.sym`` and ``.predicted`` into
``-out`` (default ``build/cells``), and ``bin/bocsize opamp -views FOLDER`` writes the netlist and symbol again from the
params file.

The ``gatebias`` preset holds what the op-amp drives and how it is biased. The
driver sizing reads the same preset, so the two commands share nothing but it
and the tables.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Preset part
     - Value
   * - Op-amp current, reserved by driver
     - 1.2 mA
   * - Bias
     - PB, the gate of a diode-connected sg13_hv_pmos at 5 µA/µm, L = 1 µm
   * - VBO bypass
     - 10 pF of cap_cmim
   * - Bias inductor
     - 10 nH with its Q = 10 resistance of 12.25 Ω
   * - RFIN capacitance (M1's gate and the match's shunt capacitor)
     - 0.5 to 2.5 pF
   * - Input DC block to the 50 Ω port
     - 5 to 25 pF
   * - Match series inductor
     - 0 to 15 nH
   * - Feedback resistor, with its capacitor to AC ground
     - 1 to 10 kΩ, with 1 to 5 pF
   * - Spreads on top of every corner
     - every MIM ±10 %, gm2 ±10 %

The tail (300 µA) and the second-stage load (900 µA) are sized from PB's
density at L = 1 µm. The input pair is 60 µm by 0.5 µm, 30 µm² a device,
which holds the offset inside the budget's 0.4 mA allowance while the pair's
gate load on VREP leaves the replica loop its margin. The mirror runs at the
output device's current density, so the offset has no systematic part. The
command then searches gm2 (6 to 12 mS, which sets the output device's width
from the tables at tt), the gain-bandwidth product (30 to 90 MHz, which sets
Cc from the pair's gm) and the nulling resistor Rz (2 to 12 times 1/gm2, as
drawn in rppd). Each candidate line gives the worst margin over every corner,
both ends of the preset's bounds, the MIM spread on top of the corner's own
MIM value and the gm2 spread, and the
worst gate-bias impedance at 10 MHz over the corners and bounds::

    opamp: tail 300 uA, second stage 900 uA, both from PB at 5.0 uA/um
    opamp: search over gm2, GBW and Rz (worst figures over corners, load bounds, MIM and gm2 spreads)
      gm2 6.0 mS, GBW 30 MHz (Cc 5.19 pF), Rz   332 ohm: pm   55.3 deg, zbias  98.5 ohm  (misses)
      ...
    opamp: chose gm2 8.0 mS, GBW 90 MHz, Cc 1.73 pF, Rz 1501 ohm: worst pm 66.3 deg (greatest bounds, MIM x0.99, gm2 x0.9 at slow_hot), worst zbias 34.5 ohm

A candidate passes with the margin of ``-pm`` or more and 35 Ω or less, which
leaves 15 Ω of the zbias row for extraction (it added up to 7 Ω in the design
review's runs). Of those that pass, the command
keeps the least gm2, and for that gm2 the most margin. When none passes, the
command stops and names the nearest miss: the most margin of the candidates
within 35 Ω, with its design, or the least impedance where no candidate is
within 35 Ω. For ``-pm 80`` it ends with::

    bocsize opamp: no design holds 80.0 deg over the gatebias load with the gate-bias impedance under 35 ohm at 10 MHz; the best margin found is 66.3 deg (greatest bounds, MIM x0.99, gm2 x0.9 at slow_hot), with gm2 8.0 mS, GBW 90 MHz, Cc 1.73 pF, Rz 1501 ohm and zbias 34.5 ohm (decks and logs of this run in …/build/opamp/run-PID)

The figures come from a
small-signal model of the op-amp built from the tables, with the mirror pole,
the Miller branch and the preset's load network. Its margin is read like the
loop bench's, at the last unity crossing of the unwrapped phase.

The command then checks the chosen op-amp at transistor level at each corner,
with the preset's load at its greatest bounds, and prints both::

      corner      worst pm  worst zb  model pm model ugf    run pm   run ugf    run zb  run idd  run vos
                       deg       ohm       deg       MHz       deg       MHz       ohm       mA       mV
      tt              67.2      27.7      71.4      45.5      82.9      45.9      27.0    1.208     0.09
      slow_hot        66.3      34.5      71.4      38.8      84.5      38.9      33.6    1.206     0.12
      fast_cold       68.0      22.8      71.4      53.9      81.6      55.0      22.2    1.210     0.07

The second header line gives the unit of each column. "worst pm" and "worst
zb" are the model's worst margin and gate-bias impedance at that corner.
"model pm" and "model ugf" are the model at the check run's load, and "run
pm", "run ugf", "run zb", "run idd" and "run vos" (the output offset) come from
the check run: its loop is broken at the inverting input, a gate, because the check deck has no
replica path. The command stops when a check run holds less than ``-pm``. The
model and the run agree on the crossing within 3 %, and the model reads 10 to
14 degrees less margin, because it leaves out the pair's path
through the tail node, which adds phase lead near the crossing.
``tests/opamp.test`` holds these agreements. The file ``bocamp_opamp.predicted``
holds the same columns. A run works in ``build/opamp/run-PID``, which becomes
``build/opamp/last`` when it succeeds.

Help and errors
---------------

``bocsize`` without arguments lists the commands and marks tmodel and
interstage as not built yet. Every built command takes ``-h`` or ``--help`` and
prints its options with their units, ranges and defaults, for example
``bin/bocsize driver -h``. A command that is not built yet stops with exit code 1.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Exit code
     - Meaning
   * - 0
     - The command is done, or help was printed.
   * - 1
     - An input was refused. The message names the option or file.
   * - 2
     - No command was given.
   * - 3
     - Internal error. Set ``BOCSIZE_TRACE=1`` to print the Tcl stack.

The options and the output folder are checked before any simulation. These are
refused:

- an unknown option, a repeated option or an option without a value
- a garbled number, or a number out of range (the message gives the range
  with its unit)
- an unknown device or model section, or a temperature outside the models'
  −40 to 125 °C
- an ``-out`` that is a file, lies below a file or cannot be written
- an output file name that is taken by a folder
- an ``-idd`` that leaves M1 less than 5 mA
- a missing ``PDK_ROOT`` or kit, or ngspice or ``setpriv`` missing from
  ``PATH``
- a temperature with a SPICE suffix (``mos_tt@27m``), because a temperature is
  always in °C
- a table whose header holds a grid line that cannot be read or does not step
  from its first to its last voltage (the message names the table and the
  line)
- with ``-views``, a params file that holds anything but ``set`` lines, or a
  finger or unit count (``_ng``, ``_count``) that is not a whole number of at
  least 1 (the message names the params file, the key and the value); the
  layout generators refuse the same counts

Every output file is written under a temporary name and then renamed, and the
views are all rendered before the first is written, so a command that fails
leaves no half-written file.

Testbenches
-----------

The decks in ``benches/`` hold the fixture wiring and the measurements only,
so they cannot run alone with ngspice. ``signoff`` supplies the model sections
of the corner, the temperature, the supply parameter ``{vdd}`` and the cell
netlists. These are the extracted netlists, or with ``--schematic`` the
committed schematic netlists from ``cells/``. It adds ``benches/fixture.sp``
and ``cells/bocamp_match.spice`` from the include list of the ``[spice]``
table of ``signoff/driver.toml``. The tests' own schematic runs
(``tests/bench.tcl``) build the same header with the tool's corner header and
include the views and the fixture themselves.

The fixture ``bocamp_fixture`` places the input and output match and the 10 nH
bias inductor around the cell and joins VOA to VBO through a 0 V source.
``bocamp_fixture_break`` leaves that join open for the loop bench, and
``bocamp_fixture_open`` is the full fixture without the input match. Every bench that starts from an operating point
sets ``.nodeset`` on VBO and VOA at 0.75 V, because one extracted mismatch
sample settled in a false operating point above the supply without it (design
review, finding E7).

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Run
     - Figures
   * - dc
     - Operating point
     - ``idd_ma``, ``im1_ma``, ``vx``, ``vcg``, ``vbo``, and the device
       voltages. ``idd_ma`` is the supply current at rest, with no RF drive.
       Under drive the current rises, and near the compression point at
       fast_cold it passes 25 mA (design review, finding E10).
   * - biasoff
     - Operating point with IREF absent
     - ``idd_off_ma``, the bias nodes (``pb_off_v``, ``vcg_off_v``,
       ``vtop_off_v``, ``vrep_off_v``, ``vx_off_v``, ``vbo_off_v``), and the
       device voltages
   * - sp
     - S-parameters between 50 Ω ports, and a second copy driven at RFIN by a
       unit AC current without the input match for gin
     - ``gain_min_db``, ``k_min``, ``delta_max``, ``mu_min``, ``gin_min_ms``
   * - powerup
     - VDD ramps in 1 µs, and IREF arrives 2 µs after the ramp ends
     - ``m1_gate_max_v``, ``m1_drain_max_v``, ``m1r_gate_max_v``,
       ``m1r_drain_max_v``, ``m1_gate_drain_max_v``, ``vx_settled_v``, and the
       device voltages
   * - irefstep
     - IREF steps by 10 % at 1 µs
     - ``im1_step_pct``, ``overshoot_pct``
   * - zbias
     - A unit AC current into RFIN at 10 MHz, loop closed
     - ``z10m_ohm``
   * - loop
     - Two copies with the loop open between VOA and VBO, one with a 1 V
       series source and one with a 1 A shunt current into VOA, from 1 kHz to
       10 GHz. ``benches/loop.tcl`` combines them by Tian's method.
     - ``pm_deg``, ``ugf_mhz``
   * - imd3
     - Two tones of equal amplitude at 1.945 and 1.955 GHz, at two levels
       1.5 dB below and above 0 dBm of output per tone at the small-signal
       gain, each a 300 ns transient of which the last 200 ns are recorded
     - ``imd3_dbc``, ``asym_db``, ``lower_dbc``, ``upper_dbc``,
       ``oip3_dbm``, each level's tone and products, and the device voltages
   * - p1db
     - One tone at 1.95 GHz stepping up in a staircase of 50 carrier periods
       a step: a warm-up step and eight steps at 0, 6, 10, 12, 13.5, 15, 16.5
       and 18 dBm of output at the small-signal gain
     - ``op1db_dbm``, ``ip1db_dbm``, ``gain_ss_db``,
       ``gain_first_step_db``, and the device voltages at the first step past
       the compression point
   * - bodies
     - The sp bench, run by ``benches/bodies.tcl`` on the extracted netlist as
       it is and on a copy with each floating rppd body's capacitance moved
       half to each head of its resistor
     - ``gain_min_db``, ``k_min``, ``delta_max``, ``mu_min``, ``gin_min_ms``
       of the copy, and each one's change (``gain_change_db``, ``k_change``,
       ``delta_change``, ``mu_change``, ``gin_change_ms``)

The measure lines of the dc, powerup and zbias benches sit between marker
comments (``* begin dc measure`` and ``* end dc measure``, for example), and
``tests/measures.test`` runs them on stub cells whose nodes carry known
voltages and currents. Every figure must come out at its known value, and a
probe swapped for a neighbouring node must move its figure off it.
``tests/irefstep.test`` does the same for the IREF step bench.

Operating points
~~~~~~~~~~~~~~~~

Every sign-off simulation runs with ngspice's ``noopiter`` option, set in the
``[spice]`` table of ``signoff/driver.toml``. It skips the first Newton solve
of each operating point and starts with gmin stepping. Magic names and orders
the pieces of the extracted nets differently from run to run, and with some of
these orders a Newton solve from the bias-node guess alone settles on a false
point: VBO near −36 V, about 240 mA from the supply and other nodes up to
1e16 V. One such sample gave the specification's supply-current row a figure
of −619 mA (design review, finding E11).

A false point can also land inside the limits, so ``checks/rails.tcl`` checks
each bench's operating point against the rails. At DC no MOS device,
resistor or inductor moves current uphill, and IREF feeds a diode-connected
device, so every node of a true point lies between ground and VDD. The check reads the first point of a raw file and
fails the run, with exit code 1, when any node lies more than 0.1 V outside 0
to VDD. It names the node that lies furthest out. The OSDI branch currents,
which the raw file lists as voltages named ``#flow(...)``, are left out. It also
fails when the file is missing, garbled or truncated, when it holds no VDD
node or when VDD is at 0 V. You can run it on a kept run folder with ``tclsh
checks/rails.tcl -dir FOLDER dc.raw`` (``-supply NODE`` names another rail).

The dc and biasoff benches check the raw file that they write for the device
voltages. The sp, zbias, loop, irefstep, imd3 and p1db benches run ``op``
ahead of their analysis and write it to ``NAME_op.raw`` for the check. The
analysis then solves its own operating point on the same netlist with the same
options, and the check reads the separate one. The powerup bench starts with
VDD at 0 V, and the bodies bench runs decks of its own, so neither is checked.
``tests/rails.test`` checks each rail just inside and just past the margin, the
furthest and the lowest and highest nodes with each of two nodes the larger in
turn, the first point of a transient record and every refused input.

``studies/op_order.tcl`` reruns the 43 dc runs of a sign-off run on shuffled
line orders of their extracted netlist, with and without ``noopiter``, and
counts the points that fail the rails check. See the design review, finding
E11, for its figures.

The two large-signal benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both benches start from an AC run at 1.95 GHz that gives the small-signal
transducer gain between the 50 Ω ports, and derive their source amplitudes
from it. They print the gain and each amplitude in the run's log.

The two-tone bench places its tones at 389 and 391 times 5 MHz and the
third-order products at 387 and 393 times 5 MHz, so that a 200 ns record holds
a whole number of cycles of each. Each level runs 100 ns of settling and
records from 100 to 300 ns. The power-sweep bench holds each step for 50
periods of the carrier, starts each step at a zero crossing of the carrier,
and records from the second step on a grid of 32 points a period.

ngspice places its time points where its step control puts them, so each bench
resamples its record onto the uniform grid with ``linearize`` and then replaces
each vector with ngspice's ``interpolate`` at ``polydegree`` 3, a cubic through
the nearest time points. ``linearize`` alone interpolates linearly, and a time
point midway between two grid points of 20 ps takes 0.065 dB off a 1.95 GHz
tone. In the hand check below this moved the interpolated IMD3 of the strong
cubic 0.23 dB away from its closed form.

``checks/spectrum.tcl`` is the post script of both. It reads the tables that
the bench writes with ``wrdata``, refuses a grid that is not uniform to 0.1 %
of its step, and takes each line from a single DFT bin of a rectangular window.
It refuses a record that does not hold a whole number of cycles of a line to
within 0.001 cycles, because a rectangular window leaks otherwise.

- ``imd3`` measures each level's tones and products in dBm into 50 Ω, and the
  products in dBc against the mean of the two tones. The two levels must
  bracket 0 dBm per tone and lie between 0.5 and 6 dB apart. The script
  interpolates each product's dBc linearly in the tone level at 0 dBm per
  tone, prints the worse of the two as ``imd3_dbc``, the magnitude of their
  difference as ``asym_db`` and the output intercept as
  ``oip3_dbm`` = 0 − ``imd3_dbc``/2.
- ``p1db`` takes the last 20 periods of each step as its window. The drive is
  the available power of the source, and the compression is the small-signal
  gain less the step's gain. The script refuses a drive that changes by more
  than 0.01 dB between the two halves of a window or that does not rise by 0.1 dB from
  step to step, and an output that moves by more than 0.05 dB between the two
  halves of a window, since the stage has then not settled. It interpolates
  the output (``op1db_dbm``) and the drive (``ip1db_dbm``) linearly in the
  compression at 1 dB, and fails a staircase whose first step is already
  compressed by 1 dB or whose last step is not. It writes the span of the
  first step past the compression point to ``p1db_drive.txt``.

The script exits 1 with a message that starts ``spectrum:`` on a missing,
garbled or short table, so that signoff voids the run. You can run it on a
kept run folder with ``tclsh checks/spectrum.tcl imd3 -dir FOLDER
imd3_low.txt imd3_high.txt``.

``tests/spectrum.test`` checks the script on records of known lines and on
both benches with the cell and its fixture replaced by a behavioural source
a1·x + a3·x³ between the 50 Ω ports, in the test's copy of the deck only. For
that two-port the tones, the products, the interpolated IMD3, the asymmetry,
OIP3 and the 1 dB compression point follow in closed form, and the benches
must agree within 0.2 dB. Patches in ``tests/cases/spectrum/``, applied to a
copy, plant a record shifted by 10 ns (refused, and with the coherence check
removed as well it misses the closed form), swapped product frequencies, a
power computed without its factor of 2 and a record resampled by
``linearize`` alone, and each must fail the hand check. The pick of the
worse product is tested with each product the larger in turn.

The benches run with ngspice's default sparse solver. With ``.options klu``
the first 10 ns of the extracted power-sweep run at slow_hot took 9.6 Newton
iterations a time point against 2.9 and 31 s against 17 s, and the extracted
two-tone run at tt gave an IMD3 of −47.0 dBc against −46.4 dBc with the sparse
solver. The upper level of that run with the sparse solver at a relative
tolerance of 1e-4 in place of 1e-3 moved each product by less than 0.03 dB.
With the time step cut from 20 ps to 10 ps and to 5 ps, both tones of that
level rose by 0.05 and 0.06 to 0.07 dB, and each product's dBc by at most
0.05 dB, so the 20 ps step reads IMD3 about 0.1 dB pessimistic.

Both benches set ``.options rshunt=1e12``, a 1 TΩ resistor from every node to
ground, which adds at most a few pA to any node of the cell. Magic names the
pieces of the extracted nets differently from run to run, and with some of
these node orders the sparse solver took about four times as long for each
Newton iteration at fast_cold, with the same number of iterations: 126 s
against 32 s with the shunt for the first 20 ns of one two-tone run, which
would have taken the bench past its 30 minutes. The power-sweep bench also
builds its staircase from linear sine sources, one that starts at the first
step and one more that starts at each later step with the rise in amplitude,
all in phase and scaled by one controlled source. A behavioural source that
multiplied an envelope by the carrier took 139 s for the first 20 ns of the
fast_cold run against 40 s for a plain sine on the same netlist.
These runs were made on the extracted cell of the commit that adds the two
benches.

The bodies bench stands in for a limit of the extraction. Magic extracts the
body of every rppd as a net of its own that holds only coupling capacitance,
and ``signoff`` ties each such net to ground through 1e15 Ω. The script pairs
each of these nets (the ``Rfloat`` lines of the extracted netlist) with the one
rppd whose two heads it couples to, and stops when a net matches no rppd or
more than one, or when the netlist holds no ``Rfloat`` line at all. The figure
is pessimistic, because the kit's rppd model already holds the body's
capacitance to substrate and that share is moved as well.

The loop bench's post script takes the voltage loop gain Tv = −v(VOA)/v(VBO)
from the first copy and the current loop gain Ti = −(1 + i)/i from the probe
current i of the second, and combines them as T = (Tv·Ti − 1)/(Tv + Ti + 2). It
unwraps T's phase from 1 kHz and reads the margin at the last fall of \|T\|
through 1, so a negative margin prints as negative. A phase above 0° anywhere
below that crossing means that the probe missed a path of the loop, and the
script then fails the run without a figure. ``tests/loop.test`` checks the
script on three-pole loops of +60° and −18°, on rising phases either side of
0°, on two crossings in both orders and on an RC loop whose return ratio at
1 Mrad/s is 4 − 2j in closed form.

The dc, powerup, biasoff, imd3 and p1db benches write every node with
ngspice's ``write``, and ``checks/device_voltages.tcl`` runs after each of
them as their post script. On the two-tone bench it reads the record of the
upper level, 1.5 dB above 0 dBm per tone, and its rows ``imd3_lv``,
``imd3_hv_gate`` and ``imd3_hv_drain`` are held at every corner. On the
power-sweep bench it reads only the first step past the compression point
(``-span p1db_drive.txt``), and its figures are reported and not held: no
drive limit is stated, and M1 can pass the thin-oxide limit when it is driven
further (``miss:overdrive_m1_vdg``). It reads the netlist of the DUT instance (``xdut``) from
the run folder, expands it down to the MOS devices and prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Figure
     - Devices and quantity
     - Limit
     - SG13G2 Process Specification
   * - ``lv_max_v``
     - sg13_lv devices, peak voltage between any two terminals
     - 1.65 V
     - section 2.1
   * - ``hv_gate_max_v``
     - sg13_hv devices, peak \|Vgs\| and \|Vgd\|
     - 3.3 V
     - section 2.4
   * - ``hv_vds_max_v``
     - sg13_hv devices, peak \|Vds\|
     - 5.3 V
     - section 2.4
   * - ``hvn_l_min_um``
     - sg13_hv_nmos, shortest drawn length
     - at least 0.6 µm
     - section 2.4
   * - ``hvp_l_min_um``
     - sg13_hv_pmos, shortest drawn length
     - at least 0.5 µm
     - section 2.5

Beside each figure it prints the worst device, its terminal pair and the
time. It exits 1, which voids the run, when a node of a device is missing
from the waveform, when a netlist line cannot be parsed or names an unknown
device, or when the waveform is garbled. You can run it on a kept run
folder with ``tclsh checks/device_voltages.tcl -dir FOLDER xdut powerup.raw``.
With ``-span FILE`` it reads only the points between the two times, in
seconds, that the file holds, and it fails when the file is missing or
garbled or when no point lies in the span.

With IREF absent, a weak stack of three diode-connected sg13_hv_nmos devices
(XMK1 to XMK3) pulls PB about 0.5 V under VDD, so that no mirror gate carries
the whole supply, and the trickle that the mirrors then carry holds VCG and
VTOP off VSS. The gate capacitors XMCG and XMCT couple VCG and VTOP to VDD
while the supply ramps (design review, finding R21).

``benches/replica_loop.sp`` is a schematic bench of the replica loop (VTOP,
XMSF, VREP, M1R, M2R) that ``tests/replica.test`` runs with XMSF's gate opened
from VTOP in a copy of the driver netlist. It holds 55° at every corner with
the op-amp's input pair on VREP.

Running sign-off
----------------

You run sign-off from the top of the repository with::

    make check

which builds the tables, the cells and the layouts, and then runs the tests
and ``signoff run signoff/driver.toml`` side by side. The tests write
``build/tests.log``, which is printed after sign-off has ended, so the
verdict line stands above the tests' output. The target fails when sign-off
fails or a test fails. The configuration includes the locked
limits in ``signoff/driver.limits.toml``, lists the cells and the ten
testbenches, and adds rows of its own. It also compares every committed view in
``cells`` with the one rebuilt in ``build/cells``, and lists the planted faults
of ``tests/faults``. Every cell is extracted with wire resistance
(``parasitics = "rc"``), so every figure of a sign-off run is an rc figure.

The row ``gin`` holds ``sp.gin_min_ms`` above 0, so that an input with negative
conductance cannot pass the gain row. The row ``mu`` holds the least
Edwards–Sinsky μ from 0.1 to 10 GHz (``sp.mu_min``) at 1 or more, because μ
alone decides unconditional stability, while the K of the specification's
stability row decides it only together with \|Δ\| under 1. The sp bench prints ``delta_max`` for that. Note that μ
stays near 1 because its least value is at 0.1 GHz, where the output match's
series block makes the output port almost lossless (1.0010 at tt in the
extracted runs of the design review, section "Figures after RC extraction").
The five ``powerup_*`` rows hold the peak voltages of M1 and M1R at 1.65 V. The
row ``irefstep_overshoot`` holds the overshoot of M1's current after the IREF
step at 13 % of the step. M1 then runs at most 1.3 % past its final current,
which the reserve of the supply budget takes (design review, finding E9).

The rows ``dc_lv``, ``dc_hv_gate`` and ``dc_hv_drain`` hold the device
voltages in bias, the ``powerup_`` rows of the same names hold them at
power-up and the ``biasoff_`` rows with IREF absent. ``hvn_length`` and
``hvp_length`` hold the drawn lengths of the thick-oxide devices, and
``biasoff_idd`` holds the supply current with IREF absent at 0.1 mA.

The project's own guard-ring check proves that a closed ptap ring inside the
hierarchy of ``bocamp_opamp`` encloses every active area of the op-amp. The
driver's own ring does not count. You run it with ``make guard-ring``, and
``tests/guard_ring.test`` runs it on the built GDS and on small cases that
``tests/cases/guard_ring/cases.py`` writes.

The kit's deck flags an N+Activ area under LU.b only when no part of it comes
within 20 µm of a ptap, so the project's own check ``checks/latchup.py`` judges
every part. It counts a ptap as a tie only when it carries a contact, and it
prints for each cell how far its furthest N+Activ lies from a tie. Each reach is
a 128-sided polygon inside the circle, so a distance may read up to 0.01 µm
high. You run it on the three cells with ``make latchup``, and
``tests/latchup.test`` runs it on the built GDS, on small cases that
``tests/cases/latchup/cases.py`` writes and on the planted fault
``latchup_tie_removed``.

The rows ``vx_low`` and ``vx_high`` hold the DC voltage of the cascode node X
between 0.70 V and 1.15 V. Below the floor M1 leaves saturation at twice its
bias current, and above the ceiling X's swing at the P1dB drive takes M1's
drain past 1.65 V (design review, finding E8). A bias fault can move Vx this
far while the gain row still passes. The rows ``bodies_gain`` and
``bodies_mu`` hold the gain and μ rows' limits on the bodies bench, and
``bodies_stability`` prints its K as a stretch row.

The dc and irefstep benches take M1's drain current (``im1_ma``) from a 0 V
probe in the feed of the output inductor, because a device probe cannot name
M1 in the extracted netlist.

In the clean-clone CI run of commit d04db1b on 8 cores, the spec check took
673 s and the faults 227 s, and the longest runs were the two-tone bench's at
about 11 minutes a corner. The report is written to
``build/signoff/driver/report.json``, and the last line of the output gives the
verdict.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Verdict
     - Meaning
   * - SIGNOFF PASS
     - Every check passed. Only this verdict is signed off.
   * - SIGNOFF OPEN
     - Every item that failed is on the pending list ``signoff/pending``.
   * - SIGNOFF PARTIAL
     - ``--only`` left checks out.
   * - SIGNOFF FAIL
     - An item failed that is not on the pending list.
   * - SIGNOFF ERROR
     - The configuration cannot be read.

Each row of ``signoff/pending`` names an item that is not met yet and gives the
reason. A row under which nothing fails must be removed. Rows of the form
``review:NAME`` stand for findings of the design review whose test or run is
not written yet, and rows of the form ``check:NAME`` for the project's own
checks that are not written yet.

While you work on one testbench, you can run it alone at one corner on the
schematic netlist::

    signoff sim signoff/driver.toml dc --corner tt --schematic

Running the tests
-----------------

You run the tests without sign-off with ``tclsh tests/run.tcl``. An argument
such as ``lut`` runs only ``tests/lut.test``. The runner counts a skipped test
as a failure and ends with the line ``N passed, N failed``.
