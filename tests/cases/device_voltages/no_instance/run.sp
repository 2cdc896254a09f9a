* deck that places the cell as xamp
.include cells.spice
xamp in out vdd 0 vcell
.control
tran 10n 2u
write case.raw
.endc
.end
