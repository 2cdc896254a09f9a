# bocamp-sizer

bocamp-sizer sizes, draws and signs off `bocamp_driver`, a linear cascode driver cell for a 1.8 to 2.3 GHz transmit chain on IHP SG13G2. The cell places a thin-oxide sg13_lv_nmos common-source device under a thick-oxide sg13_hv_nmos common-gate device. Its gate bias is set by a wide-swing replica and held by an on-chip bias op-amp. The sizing tool `bocsize` is a Tcl 8.6 package run with tclsh. It builds gm/ID tables with ngspice, sizes the devices from them and writes SPICE netlists, xschem symbols and the params files from which KLayout draws the layout. The design follows the driver stage and interstage of "Design and implementation of a broadband, highly linear power amplifier for 4G mobile communication in a 0.11 µm CMOS process" (sections III and IV).

## Set-up

The project needs these tools:

- tclsh 8.6
- ngspice 45
- `setpriv` (util-linux), through which `bocsize` starts ngspice
- KLayout 0.30, with the IHP SG13G2 kit (`ihp-sg13g2`) under `PDK_ROOT`
- Magic and Netgen
- Python 3 with the `klayout` module, for the guard-ring and latch-up checks (`PYTHON_EXE`, by default `python3`)
- `signoff`, the sign-off command installed on the machine (`signoff help`)

From the top of the repository, you build the tables, cells and layouts with

    make

and you run the tests and `signoff run signoff/driver.toml` side by side with

    make check

The tests write `build/tests.log`, which is printed after sign-off has ended.
Only SIGNOFF PASS, the last line that `signoff run` prints, is signed off. SIGNOFF OPEN means that every item that failed is on the pending list `signoff/pending`. `.ci/run` installs what it needs and runs `make check`.

## Commands

You drive the tool from the top of the repository like this:

    bin/bocsize lut build -dev sg13_lv_nmos
    bin/bocsize lut paths -dev sg13_lv_nmos
    bin/bocsize opamp -topology two_stage -load gatebias -pm 60
    bin/bocsize driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m

The sizing commands write their views to `build/cells` of the current folder unless `-out` names another folder. Only `make update-cells` copies them over the committed views in `cells/`.

| command | purpose | state |
|---|---|---|
| `lut build` | gm/ID tables of one device, by default at the specification corners | available |
| `lut paths` | paths of those tables, without running anything | available |
| `driver` | cascode core, replica bias and match of the driver cell | available |
| `opamp` | bias op-amp, Miller two-stage (the folded cascode is not built yet) | available |
| `tmodel` | transformer T-model of the reference paper | not built yet |
| `interstage` | driver-to-main interstage match and its bias impedance | not built yet |

`bin/bocsize` without arguments lists the commands, and `bin/bocsize COMMAND -h` prints the options of a command with their units, ranges and defaults. A command that is not built yet stops with an error and exit code 1. `doc/user_guide.rst` describes the tool's use.

The op-amp's output VOA is a pin that the bench fixture joins to VBO outside the cell, so that the loop bench can open the bias loop there.

## Folders

| folder | contents |
|---|---|
| `bin/`, `lib/bocsize/` | the `bocsize` tool |
| `cells/` | generated netlists, symbols, params files, match and predicted figures |
| `layout/` | KLayout layout generators |
| `benches/` | ngspice testbenches and their shared fixture |
| `checks/` | the project's own guard-ring, latch-up reach, device-voltage and operating-point rails checks, and the spectrum measurement of the two-tone and power-sweep benches |
| `signoff/` | sign-off configuration, locked limits and pending list |
| `doc/` | user guide and design review |
| `tests/` | test runner, own test cases, fixtures and fault patches |
| `studies/` | scripts of studies run outside CI, whose figures the design review cites |
| `build/` | tables, GDS and run folders, never committed |
