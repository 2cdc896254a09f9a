* thick-oxide drain at 5.2 V from its source
.include cells.spice
xdut in out vdd 0 vcell
.control
tran 10n 2u
write case.raw
.endc
.end
