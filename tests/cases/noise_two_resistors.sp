noise case: two resistors and a source
* 100 ohm in series, 300 ohm to ground, noise at the divider's tap
V1 in 0 dc 0 ac 1
R1 in out 100
R2 out 0 300
.options temp=27 tnom=27
.control
set sqrnoise
set filetype=ascii
noise v(out) V1 lin 1 1meg 1meg 1
write noise.raw
.endc
.end
