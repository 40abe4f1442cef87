settle time, last exit from above the window
* may_fail last_low last_high
* expect settle_us 2.75
vvo vo 0 pwl(0 0.72 2u 1.2 2.5u 1.3 3u 1.2 7u 1.2)
rvo vo 0 1k
.control
tran 10n 7u
let settle_from = 0
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
print settle_us
.endc
.end
