siskin-cds model fit: S2D transfer, INV against PRE
* The S2D runs from its own bias cell and drives Rb of a parked integrator, as in the channel
* between windows. PRE steps over the reset level and the signal range from a source behind
* 100 Ohm.

.param vdd=1.8

vdd vdd 0 {vdd}
vref vref 0 0.45
vpre pre_src 0 0.45
rpre pre_src pre 100

xbias vdd vdd vdd is2d iint vdd 0 bias
xs2d pre vref inv is2d vdd 0 s2d
xint pre inv vref 0 0 0 outp outn iint vdd 0 integrator
rip xint.sump outp 1T noisy=0
rin xint.sumn outn 1T noisy=0
cwpre pre 0 15f
cwinv inv 0 15f
coutp outp 0 20f
coutn outn 0 20f

.control
dc vpre 0.40 0.70 0.02
let count = length(v(pre))
let index = 0
while index < count
  let pre_v = v(pre)[index]
  let inv_v = v(inv)[index]
  echo s2d_pre_$&index = $&pre_v
  echo s2d_inv_$&index = $&inv_v
  let index = index + 1
end
.endc
.end
