comparator: decision polarity while VO climbs from 0.72 V
* the strobe swing follows VO, as from a controller supplied by VO

* VO steps, each 400 ns, edges inside the precharge half
vset vset 0 pwl(0 0.72 430n 0.72 440n 0.80 830n 0.80 840n 0.90 1230n 0.90 1240n 1.00 1630n 1.00 1640n 1.10 2030n 1.10 2040n 1.18 2430n 1.18 2440n 1.26)
rset vset vo 10
xrail vo 0 cap_cmim w=258.2e-6 l=258.2e-6

* reference
vref ref 0 0.6
rref ref inm 10k

* strobe
vclk clk 0 pulse(0 1 50n 0.2n 0.2n 24.8n 50n)
bstb stb0 0 v = v(clk) * v(vset)
rstb stb0 strobe 1k

xtap vo 0 inp divider
xdut vo 0 inp inm strobe fire dec comparator
xfl fire 0 cparasitic C=170f
xdl dec 0 cparasitic C=10f

.control
save v(vo) v(inp) v(strobe) v(fire) v(dec)
tran 50p 2.8u

* five strobes per step, from 150 ns into the step
let lowvo_wrong = 0
let highvo_wrong = 0
let lowvo_min_fire_v = 10
let lowvo_min_fire_frac = 10
let step = 0
while step < 7
  let n = 0
  while n < 5
    let tstart = step * 400n + 150n + n * 50n
    let tend = tstart + 24n
    meas tran fmax max v(fire) from=$&tstart to=$&tend
    meas tran vnow find v(vo) at=$&tend
    meas tran dnow find v(dec) at=$&tend
    if step < 6
      if fmax < vnow / 2
        let lowvo_wrong = lowvo_wrong + 1
      else
        if dnow > vnow / 2
          let lowvo_wrong = lowvo_wrong + 1
        end
      end
      if fmax < lowvo_min_fire_v
        let lowvo_min_fire_v = fmax
      end
      if fmax / vnow < lowvo_min_fire_frac
        let lowvo_min_fire_frac = fmax / vnow
      end
    else
      if fmax > vnow / 2
        let highvo_wrong = highvo_wrong + 1
      else
        if dnow < vnow / 2
          let highvo_wrong = highvo_wrong + 1
        end
      end
    end
    let n = n + 1
  end
  let step = step + 1
end
print lowvo_wrong
print lowvo_min_fire_v
print lowvo_min_fire_frac
print highvo_wrong

* slowest fire at the lowest VO
meas tran tslow_s when v(strobe)=0.36 rise=4
meas tran tslow_f when v(fire)=0.36 rise=4
let lowvo_fire_ns = (tslow_f - tslow_s) * 1e9
print lowvo_fire_ns
.endc
.end
