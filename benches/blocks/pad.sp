pad capacitance
xdut pad vdd 0 pad
vvdd vdd 0 {vdd}
vpad pad 0 dc {vdd-0.5} ac 1
.control
ac lin 5 1g 5g
let cpad = -imag(i(vpad))/(2*pi*frequency)
meas ac pad_ff find cpad at=4g
let pad_ff = pad_ff*1e15
print pad_ff
.endc
