* M1's drain current against its gate voltage

.include __HEADER__
.include __NETLIST__

* the array with its drain on ref and the cascodes off
Vdrain in 0 {vref}
Vgate gate 0 0.5
Vout out 0 1.0
Xmirror in gate out 0 0 0 0 0 mirror

.control
set num_threads=1
dc Vgate 0.2 1.0 2m
let drain = -i(vdrain)
wrdata __OUTPUT__ drain
.endc
.end
