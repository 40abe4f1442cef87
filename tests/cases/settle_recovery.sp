recovery after a load step at 3.5 us
* may_fail last_low last_high
* expect settle_us 1.1667
vvo vo 0 pwl(0 1.2 3.5u 1.2 4u 1.05 5u 1.2 7u 1.2)
rvo vo 0 1k
.control
tran 10n 7u
let settle_from = 3.5e-6
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
print settle_us
.endc
.end
