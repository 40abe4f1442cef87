* time from settle_from after which VO stays inside 1.15 to 1.25 V
* The deck sets settle_from and settle_end. A run that stops short of settle_end, has no VO, or ends with
* VO outside the window gives 99 us.
let vo_end = 0
let time_end = 0
let last_point = length(time) - 1
let time_end = time[last_point]
let vo_end = v(vo)[last_point]
let last_low = settle_from
let last_high = settle_from
meas tran last_low when v(vo)=1.15 cross=LAST from=$&settle_from to=$&settle_end
meas tran last_high when v(vo)=1.25 cross=LAST from=$&settle_from to=$&settle_end
let settle = last_low
if last_high gt last_low
  let settle = last_high
end
let settle_us = 1e6 * (settle - settle_from)
if time_end lt settle_end - 1e-12 or vo_end lt 1.15 or vo_end gt 1.25
  let settle_us = 99
end
