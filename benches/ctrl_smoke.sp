cahrex controller smoke test in d_cosim
.param vdd=1.2

* clock, reset and decision sources
vclk clksrc 0 pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
rclk clksrc clk 100
crclk clk 0 10f
vrstn rstnsrc 0 pwl(0 0 200n 0 200.1n {vdd})
rrstn rstnsrc rst_n 100
crrstn rst_n 0 10f

* dec is the sum of two sources in series. The phase source forces fires until 1.835 us, and the pattern
* source then skips until 3.035 us and fires in 5 of every 8 slots after that. Every dec edge sits mid-slot,
* clear of the sampling edges.
vphase decsrc decpat pwl(0 -1.2 1.835u -1.2 1.8351u 0)
vpattern decpat 0 pulse({vdd} 0 3.035u 0.1n 0.1n 249.9n 400n)
rdec decsrc dec 100
crdec dec 0 10f

* controller
aclkin [clk rst_n dec] [dclk drstn ddec] tologic
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

actrl [dclk drstn ddec] [dpre dstb dc4 dc3 dc2 dc1 dc0 dr3 dr2 dr1 dr0 ds3 ds2 ds1 ds0 da3 da2 da1 da0] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/cahrex_ctrl_cosim.so"

aout [dpre dstb dc4 dc3 dc2 dc1 dc0 dr3 dr2 dr1 dr0 ds3 ds2 ds1 ds0 da3 da2 da1 da0]
+ [pre_n strobe c4 c3 c2 c1 c0 r3 r2 r1 r0 s3 s2 s1 s0 a3 a2 a1 a0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=100p t_fall=100p

* loads standing in for the input inverters downstream
cl1 pre_n 0 10f
cl2 strobe 0 10f
cl3 c4 0 10f
cl4 c3 0 10f
cl5 c2 0 10f
cl6 c1 0 10f
cl7 c0 0 10f
cl8 r3 0 10f
cl9 r2 0 10f
cl10 r1 0 10f
cl11 r0 0 10f
cl12 s3 0 10f
cl13 s2 0 10f
cl14 s1 0 10f
cl15 s0 0 10f
cl16 a3 0 10f
cl17 a2 0 10f
cl18 a1 0 10f
cl19 a0 0 10f

.control
save clk dec pre_n strobe c4 c3 c2 c1 c0 r3 r2 r1 r0 s3 s2 s1 s0 a3 a2 a1 a0
tran 0.1n 7.2u
linearize
let bit = 0.6
let code = (v(c4) gt bit)*16 + (v(c3) gt bit)*8 + (v(c2) gt bit)*4 + (v(c1) gt bit)*2 + (v(c0) gt bit)
let rstv = (v(r3) gt bit)*8 + (v(r2) gt bit)*4 + (v(r1) gt bit)*2 + (v(r0) gt bit)
let shrv = (v(s3) gt bit)*8 + (v(s2) gt bit)*4 + (v(s1) gt bit)*2 + (v(s0) gt bit)
let armv = (v(a3) gt bit)*8 + (v(a2) gt bit)*4 + (v(a1) gt bit)*2 + (v(a0) gt bit)

* state during reset
let n = 1500
let reset_ok = (code[n] eq 31) and (rstv[n] eq 15) and (shrv[n] eq 0) and (armv[n] eq 0) and (v(pre_n)[n] lt bit) and (v(strobe)[n] lt bit)
print reset_ok

* first slot after release
* Cell 0 shares with none armed and no strobe yet.
let n = 2850
let first_slot_ok = (v(pre_n)[n] gt bit) and (shrv[n] eq 1) and (armv[n] eq 0) and (rstv[n] eq 0) and (v(strobe)[n] lt bit)
print first_slot_ok

* ring and strobe, checked in every slot
* Samples are in 0.1 ns steps, with rising clk edges at index 100 + 500 k. The ring is read 25 ns into the
* slot, strobe 12.5 ns into each clk phase, and dec 2 ns before the edge that samples it. The edge at
* 310 ns arms cell 0 and samples nothing.
let ring_errors = 0
let strobe_errors = 0
let fires = 0
let k = 6
let index = 0
dowhile k lt 143
  let edge = 100 + 500 * k
  let n = edge + 250
  let fired = (k gt 6) and (v(dec)[edge - 20] lt bit)
  if fired
    let index = index + 1
    let fires = fires + 1
  end
  if index gt 3
    let index = index - 4
  end
  let next = index + 1
  if next gt 3
    let next = 0
  end
  let prev = index - 1
  if prev lt 0
    let prev = 3
  end
  let want_arm = 2^index
  let want_shr = 2^next
  let want_rst = fired * 2^prev
  if (armv[n] ne want_arm) or (shrv[n] ne want_shr) or (rstv[n] ne want_rst)
    let ring_errors = ring_errors + 1
  end
  if (v(strobe)[edge + 125] lt bit) or (v(strobe)[edge + 375] gt bit)
    let strobe_errors = strobe_errors + 1
  end
  let k = k + 1
end
let ring_ok = ring_errors eq 0
let strobe_ok = strobe_errors eq 0
print fires ring_errors ring_ok strobe_ok

* code at the end of each dec phase
let code_after_fires = code[18300]
let code_after_skips = code[30300]
let code_at_5us = code[50000]
let code_at_7us = code[70000]
print code_after_fires code_after_skips code_at_5us code_at_7us
.endc
.end
