siskin-cds model fit: preamp charge to PRE over 0 to 50 ke-
* Five packets of 10 ke- in a staircase after reset, with the bias cell and the preamp's real
* loads: the reset amplifier (off), the S2D and a parked integrator. PRE is read before each
* packet and 200 ns after the last.

.param vdd=1.8 cdet=1p
.param electron=1.602176634e-19 packet=10000 trelease=300n tstep=200n
.param volts={-packet*electron/cdet}

vdd vdd 0 {vdd}
vref vref 0 0.45
vrst vrst 0 0.45
vrstc rst 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 0.4n} 0)

xbias vdd ipre irst is2d iint vdd 0 bias
xpre in pre vref rst ipre vdd 0 preamp
xra pre vrst in rst irst vdd 0 reset_amp
xs2d pre vref inv is2d vdd 0 s2d
xint pre inv vref 0 0 0 outp outn iint vdd 0 integrator

* A parked integrator has no DC path across Cint
rip xint.sump outp 1T noisy=0
rin xint.sumn outn 1T noisy=0

* Wire loads as in the channel
cwin in 0 10f
cwpre pre 0 15f
cwinv inv 0 15f
coutp outp 0 20f
coutn outn 0 20f

* Detector staircase, 2 ns edges
rdet src det 50
cdetector det in {cdet}
vdet src 0 pwl(0 0
+ {trelease + 1*tstep} 0 {trelease + 1*tstep + 2n} {1*volts}
+ {trelease + 2*tstep} {1*volts} {trelease + 2*tstep + 2n} {2*volts}
+ {trelease + 3*tstep} {2*volts} {trelease + 3*tstep + 2n} {3*volts}
+ {trelease + 4*tstep} {3*volts} {trelease + 4*tstep + 2n} {4*volts}
+ {trelease + 5*tstep} {4*volts} {trelease + 5*tstep + 2n} {5*volts}
+ )

.save v(pre) v(inv) v(in)
.tran 0.5n {trelease + 6*tstep} 0 1n

.meas tran pre_0 find v(pre) at={trelease + 1*tstep - 5n}
.meas tran pre_10000 find v(pre) at={trelease + 2*tstep - 5n}
.meas tran pre_20000 find v(pre) at={trelease + 3*tstep - 5n}
.meas tran pre_30000 find v(pre) at={trelease + 4*tstep - 5n}
.meas tran pre_40000 find v(pre) at={trelease + 5*tstep - 5n}
.meas tran pre_50000 find v(pre) at={trelease + 6*tstep - 5n}
.end
