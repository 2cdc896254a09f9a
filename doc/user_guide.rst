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
that gate voltage is brought out as VREP. When M1's gate is held at VREP, M1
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

The bias op-amp is not in the cell yet. Until it is, VBO must be driven from
outside the cell, and the testbenches drive it from VREP through a buffer that
exists in the bench fixture only. The planned bias trim and its register are
not built yet either.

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
     - Gate-bias voltage, bypassed on chip. It reaches RFIN through the
       external 10 nH bias inductor.
   * - VREP
     - output
     - Replica voltage (M1R's gate), brought out until the op-amp is inside
       the cell.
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

    bocsize lut build -dev sg13_lv_nmos

The device can be sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos.
Without ``-corners``, the command builds the sections and temperatures of the
specification corners (mos_tt@27 mos_ss@85 mos_ff@-40). Each entry of
``-corners`` is a MOS section of the kit's corner library, taken at the
temperature of the specification corner that uses it, or a section with its
temperature appended (for example ``mos_ss@-40``), as the crossings need. The
sections mos_sf and mos_fs are used by no specification corner, so they always
need a temperature. You can give a list in quotes or braces::

    bocsize lut build -dev sg13_hv_nmos -corners {mos_tt mos_ss@-40}

One table is written for each section and temperature, as
``build/lut/DEVICE/SECTION_TEMP.tsv`` under the folder in which the command
runs (for example ``build/lut/sg13_lv_nmos/mos_ss_85.tsv``). To see these paths
without running anything, you run::

    bocsize lut paths -dev sg13_lv_nmos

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

    bocsize driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m

``-cs`` and ``-cg`` name the devices of M1 and M2, which must be sg13_lv_nmos
and sg13_hv_nmos. ``-vdd`` is the supply (2.5 to 3.6 V) and ``-idd`` is the
supply current budget of the cell (1 to 100 mA). Numbers can carry the usual
SPICE suffixes (25m, 0.45n, 1meg). The command reads the tables of
sg13_lv_nmos, sg13_hv_nmos and sg13_hv_pmos at the three corners, and a table
that is missing is built first. It then runs short ngspice simulations of the
sized cell and writes these files into the folder named by ``-out`` (default
``cells``):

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

``make`` runs this command with ``-out build/cells``, so that a rebuild never
overwrites the committed views. After a sizing change, ``make update-cells``
copies the rebuilt views into ``cells``.

The examples below are from the sizing run for 3.3 V and 25 mA that the
Makefile runs, whose predictions are committed as
``cells/bocamp_driver.predicted``.

Device sizes
~~~~~~~~~~~~

The command first prints the budget target for M1 (explained under "Supply
budget" below) and the sizes of the main pair::

    driver: M1 current 18.00 mA of 25.00 mA, reserve 3.75 mA
    driver: M1 sg13_lv_nmos L 0.13 um, gm/ID 6.0, Vgs 0.727 V, 40 fingers of 5.02 um
    driver: M2 sg13_hv_nmos L 0.60 um at Vsb 1.00 V, gm/ID 5.0, Vgs 1.232 V, 160 fingers of 7.08 um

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
the tables, so M2 runs denser than gm/ID 5.0`` and draws 10 µm fingers, so M2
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
buffer in the deck, and the port blocks and the supply choke are ideal. The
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

The command then prints its predictions at each corner::

    driver: predictions (tables for DC, admittance runs and lumped match for RF)
      corner       M1 mA   gm mS    Vx V   VCG V total mA  gain dB   gin mS   K min |D| max  mu min   op Vx
      tt           18.94   110.9   1.036   2.280    20.34    19.53     1.27    1.39   0.918  1.0010   1.035
      slow_hot     18.66    95.6   1.102   2.442    20.04    16.92     1.19    1.53   0.919  1.0012   1.112
      fast_cold    19.30   123.9   0.961   2.111    20.73    21.66     1.37    1.30   0.914  1.0008   0.954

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
     - The cell's supply current without the op-amp (IREF, the PB leg, the
       generator, the replica, the follower and M1)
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
   * - op Vx
     - Vx at the DC operating point of the admittance run at that corner

The column "op Vx" lets you compare the table prediction in "Vx V" with a
simulation of the sized schematic, in which VBO is held at VREP by the ideal
buffer of the deck. The file ``bocamp_driver.predicted`` holds the same
columns except "op Vx". The command stops with an error when M1 would leave
saturation at any corner at twice its bias current, the peak of a class-A
swing.

Supply budget
~~~~~~~~~~~~~

Last, the command prints the supply budget at tt::

    driver: supply budget at tt
      M1 (main stack)         18.94 mA
      replica stack            0.94 mA
      VCG generator            0.21 mA
      IREF and its mirror      0.20 mA
      replica follower         0.05 mA
      op-amp (reserved)        1.80 mA
      reserve (15 %)           3.75 mA
      total without reserve   22.14 mA of 25.00 mA
      at the top trim code    23.64 mA (trim span -10 % to +7.5 % on the replica mirror)

The first line of the whole output (``M1 current 18.00 mA``) is the budget
target, while the budget here gives the prediction. The target is computed as
follows. The fixed branches (1.8 mA for the op-amp, 2 × IREF, 0.2 mA for the
generator and 50 µA for the follower) are taken from 0.85 × Idd, and the rest
is divided by 1 + 1/N for M1 and its replica. The replica current is then
rounded down to whole legs of the replica mirror MP1, each a quarter of IREF,
and M1's target is N times that. For 25 mA, MP1 gets 36 legs of 25 µA, which
is 0.9 mA, and the target is 18.00 mA.

The prediction follows the drawn mirrors through the tables. MN1, which sets
the current of the PB leg, works at a drain voltage of VDD minus MP0's Vsg,
while its diode MN0 sits at its own Vgs. In the prediction of the 25 mA run at
tt, these are 2.07 V and 1.06 V. Channel-length modulation therefore lifts the
PB leg about 4 % above IREF, and the legs mirrored from it (MP1 of the replica
and MP2 of the generator) follow it. The replica stack draws 0.94 mA instead
of 0.9 mA, and M1, at N times the replica with a small correction for the
difference between Vx and M1R's drain voltage, draws 18.94 mA.

The line for IREF and its mirror counts the PB leg at its predicted current, as
the totals do. The op-amp's 1.8 mA is reserved for the bias
op-amp that is not built yet. "total without reserve" is the predicted total
plus that reservation, against ``-idd``. "at the top trim code" adds 7.5 % of
the M1 and replica currents at tt to it, which is the highest code of the
planned bias trim (−10 % to +7.5 % on the replica mirror). The trim register is
not built yet.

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
``bocsize driver -views FOLDER`` (``make views`` does this for ``cells``).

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
the committed params (``m1_id`` of 19.3 mA, 40 fingers of 5.02 µm) it draws 5
bands, with 0.2230 mA in the worst column against 0.26 mA and 0.242 mA in the
worst cut against 0.4 mA. When no banding fits, the generator stops and names
the column or cut and its current. The core's 16 µm VSS strap to the pin, on
Metal2 and Metal3, is checked the same way against 64 mA.

Help and errors
---------------

``bocsize`` without arguments lists the commands and marks tmodel, interstage
and opamp as not built yet. Every built command takes ``-h`` or ``--help`` and
prints its options with their units, ranges and defaults, for example
``bocsize driver -h``. A command that is not built yet stops with exit code 1.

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
bias inductor around the cell and holds VBO at VREP with an ideal buffer.
``bocamp_fixture_open`` is the same without the input match.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Run
     - Figures
   * - dc
     - Operating point
     - ``idd_ma``, ``im1_ma``, ``vx``, ``vcg``, ``vbo``
   * - sp
     - S-parameters between 50 Ω ports, and a second copy driven at RFIN by a
       unit AC current without the input match for gin
     - ``gain_min_db``, ``k_min``, ``delta_max``, ``mu_min``, ``gin_min_ms``
   * - powerup
     - VDD ramps in 1 µs, and IREF arrives 2 µs after the ramp ends
     - ``m1_gate_max_v``, ``m1_drain_max_v``, ``m1r_gate_max_v``,
       ``m1r_drain_max_v``, ``m1_gate_drain_max_v``, ``vx_settled_v``
   * - irefstep
     - IREF steps by 10 % at 1 µs
     - ``im1_step_pct``, ``overshoot_pct``

Running sign-off
----------------

You run sign-off from the top of the repository with::

    make check

which builds the tables, the cells and the layouts, runs the tests and then
``signoff run signoff/driver.toml``. The configuration includes the locked
limits in ``signoff/driver.limits.toml``, lists the cells and the four
testbenches, and adds rows of its own. It also compares every committed view in
``cells`` with the one rebuilt in ``build/cells``, and lists the planted faults
of ``tests/faults``. Both cells are extracted with wire resistance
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
step at 13 % of the step, which is the overshoot of a second-order loop with
the 55° margin of the pm row. The dc and irefstep benches take M1's drain
current (``im1_ma``) from a 0 V probe in the feed of the output inductor,
because a device probe cannot name M1 in the extracted netlist.

A whole run takes minutes. The report is written to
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
