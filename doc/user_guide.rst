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
carries the replica current scaled by the device ratio. The follower is 2 µm
long, and two stacked sg13_lv_nmos diodes (XMC1, XMC2) clamp VREP. When IREF
arrives after VDD, the replica current reaches the stack before VCG has risen,
and without the clamp VREP would pass the 1.65 V rating of the thin-oxide
gates.

The cell also contains the bypass capacitors of VCG, VBO and the top of the
replica stack, and a shunt feedback of rppd in series with cap_cmim from RFOUT
to RFIN. Every capacitor is a cap_cmim and every resistor an rppd. The matching
inductors are outside the cell.

M2's gates are fed from VCG through XRG, a short and wide rppd inside the core.
It damps the common-gate stage at high frequency. M2 is non-inverting, so any
capacitance from RFOUT back to its source node X is positive feedback, and with
the gates held hard at VCG it gives a negative output conductance that grows
with frequency. The core is drawn so that X and RFOUT meet only inside M2's
rows: each row's source strap leaves to the left on an X bus, each drain strap
to the right on an RFOUT bus, and the TopMetal2 RFOUT band lies above the last
row. What remains is the coupling of the interleaved contact columns inside
the rows (about 0.63 fF per finger).

The bias op-amp is not in the cell yet. Until it is, VBO must be driven from
outside the cell, and the testbenches drive it from VREP through a buffer that
exists in the bench fixture only.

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

Every figure is judged at the three corners of the specification.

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

Building the tables
-------------------

The sizing reads gm/ID tables that ``bocsize`` builds with ngspice from the
kit's models. ``PDK_ROOT`` must name the folder that holds ``ihp-sg13g2``.
To build the tables of one device, run::

    bocsize lut build -dev sg13_lv_nmos -corners {mos_tt mos_ss mos_ff}

The device can be sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos.
Each entry of ``-corners`` is a MOS section of the kit's corner library, and
the three sections shown are the default. A section is simulated at the
temperature of the specification corner that uses it (mos_tt at 27 °C, mos_ss
at 85 °C and mos_ff at −40 °C). To build a section at another temperature, as
the crossings need, append the temperature to its name (for example
``mos_ss@-40``). The sections mos_sf and mos_fs are used by no specification
corner, so they always need a temperature.

One table is written for each section and temperature, as
``build/lut/DEVICE/SECTION_TEMP.tsv`` under the folder in which the command
runs (for example ``build/lut/sg13_lv_nmos/mos_ss_85.tsv``). The stored
capacitances include the overlap and junction parts, because the model's own
cgg, cgd and cdd are intrinsic only.

Sizing the driver
-----------------

To size the driver cell, run::

    bocsize driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m

``-cs`` and ``-cg`` name the devices of M1 and M2, which must be sg13_lv_nmos
and sg13_hv_nmos. ``-vdd`` is the supply in volts (2.5 to 3.6 V) and ``-idd``
is the supply current limit in amperes. Numbers can carry the usual SPICE
suffixes (25m, 0.45n, 1meg). The command reads the tables of both devices at
the three corners, and a table that is missing is built first. It then runs
short ngspice simulations of the sized cell in ``build/driver`` and writes
these files (``-out`` names a folder other than ``cells``):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - File
     - Contents
   * - ``cells/bocamp_cascode.spice``, ``.sym``, ``.params.tcl``
     - Netlist, xschem symbol and sizes of the cascode core
   * - ``cells/bocamp_driver.spice``, ``.sym``, ``.params.tcl``
     - Netlist, xschem symbol and sizes of the top cell
   * - ``cells/bocamp_match.spice``
     - Lumped input and output match

The match file holds the input and output networks as the subcircuits
``bocamp_match_in`` and ``bocamp_match_out``, which the bench fixture places
around the cell. Every inductor in it is an inductance L in series with a fixed
resistance of 2π · 1.95 GHz · L / 10, so its Q is 10 at band centre.

``make`` runs this command with ``-out build/cells``, so that a rebuild never
overwrites the committed views. After a sizing change, ``make update-cells``
copies the rebuilt views into ``cells``.

The params file is the only source of sizes. The netlist writer, the symbol
writer and the layout generators read it and nothing else, so a changed size
changes the schematic and the layout together. Each generated file names its
generator in its header. Do not edit these files, but change the sizing and run
the command again.

The command prints its predictions at each corner (M1's current and gm, Vx,
VCG, the supply total, the least gain in the band, the least input
conductance, the least Rollett K, the largest \|Δ\| and the least
Edwards–Sinsky μ) and the supply budget at tt. The column "op Vx" is the
cascode node voltage of the admittance run's operating point, a simulation,
next to the table prediction in the column "Vx V".

The gate resistor XRG and the shunt feedback are found by two nested searches.
For each length of XRG, from the shortest, the command runs an admittance run
of the sized cell at every corner and then tries each feedback resistor. It
keeps the feedback that leaves the most gain with an input conductance of at
least 0.5 mS, a Rollett K of at least 1.05 and a \|Δ\| under 1 at every
corner, and it stops at the first XRG length for which such a feedback exists.
Each search prints one line per candidate with its worst-corner figures.

The admittance runs model M2 as it is drawn. The netlist writer gives M2 one
instance per finger (``XM2_1`` to ``XM2_160``), each with the source and drain
areas of the shared diffusion of its row. The kit's hv model adds its gate
resistance once per instance, so a single instance with ``ng=160`` would carry
about 100 times the gate resistance of the drawn fingers and hide the output
instability. The admittance runs also add 0.75 fF per M2 finger from RFOUT to X
for the wiring coupling that the drawn rows keep. That capacitor is in the
sizing's own decks only, never in the cell.

Every output file is written under a temporary name and then renamed, so a
command that fails leaves no half-written file. A bad option, an unknown
device or corner, a garbled number or a missing ``PDK_ROOT`` stops the command
with a message that names the cause and a non-zero exit.

Running sign-off
----------------

Sign-off is run from the top of the repository with::

    make check

which runs the tests and then ``signoff run signoff/driver.toml``. The
configuration includes the locked limits in ``signoff/driver.limits.toml``,
lists the cells and the dc, sp, powerup and irefstep testbenches, and adds
rows of its own. Both cells are extracted with wire resistance
(``parasitics = "rc"``), so every figure of a sign-off run is an rc figure. The row ``gin`` holds
``sp.gin_min_ms`` above 0, so that an input with negative conductance cannot
pass the gain row. The row ``mu`` holds the least Edwards–Sinsky μ from 0.1 to
10 GHz (``sp.mu_min``) at 1 or more, because μ alone decides unconditional
stability, while the specification's K row also needs \|Δ\| under 1. The sp
bench prints ``delta_max`` for that. Note that μ stays near 1.001 at 0.1 GHz,
because the output match's series block makes the output port almost lossless
there. The five ``powerup_*`` rows hold
the peak voltages of M1 and M1R at 1.65 V while VDD ramps in 1 µs and IREF
arrives 2 µs later. The row ``irefstep_overshoot`` holds the overshoot of M1's
current after a 10 % step of IREF at 13 % of the step, which is the overshoot
of a second-order loop with the 55 ° margin of the pm row. The dc and irefstep
benches take M1's drain current (``im1_ma``) from a 0 V probe in the feed of
the output inductor, because a device probe cannot name M1 in the extracted
netlist. A whole run takes minutes. The report is written to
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
not written yet.

While you work on one testbench, you can run it alone at one corner on the
schematic netlist::

    signoff sim signoff/driver.toml dc --corner tt --schematic

The tests run without sign-off with ``tclsh tests/run.tcl``. An argument such
as ``lut`` runs only ``tests/lut.test``. The runner counts a skipped test as a
failure and ends with the line ``N passed, N failed``.
