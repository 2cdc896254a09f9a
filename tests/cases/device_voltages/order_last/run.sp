* the worst device last, at its last point
.include cells.spice
xdut in out vdd 0 vcell
.control
tran 10n 2u
write case.raw
.endc
.end
