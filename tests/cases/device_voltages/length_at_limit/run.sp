* thick-oxide lengths 0.6e-6 and 500n
.include cells.spice
xdut in out vdd 0 vcell
.control
tran 10n 2u
write case.raw
.endc
.end
