* thick-oxide lengths 0.5u and 0.45u
.include cells.spice
xdut in out vdd 0 vcell
.control
tran 10n 2u
write case.raw
.endc
.end
