a deck without the node vo
* may_fail last_low last_high
* expect settle_us 99
* expect error
vvo out 0 pwl(0 0.72 2u 1.2 7u 1.2)
rvo out 0 1k
.control
tran 10n 7u
let settle_from = 0
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
print settle_us
.endc
.end
