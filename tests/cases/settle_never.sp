VO ends below the window
* may_fail last_low last_high
* expect settle_us 99
vvo vo 0 pwl(0 0.72 7u 1.1)
rvo vo 0 1k
.control
tran 10n 7u
let settle_from = 0
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
print settle_us
.endc
.end
