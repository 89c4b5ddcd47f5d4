* Engine precision: a resistor set by the parameter
.param rv=1.5
r1 a 0 {rv}
v1 a 0 1
.control
op
let r_offset = (@r1[resistance] - 1.2345)*1e6
let r_third = @r1[resistance]/3
print r_offset
print r_third
.endc
.end
