* deck that places an undefined cell
.include cells.spice
xdut in out vdd 0 vamp
.control
tran 10n 2u
write case.raw
.endc
.end
