* Output buffer and duty-cycle corrector bench
.include header.spice
.include cells.spice

.param per=250p edge=20p duty=0.5 common=0 ten=20n

* Bench inverter
.subckt outbuf_bench_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 $ 4 fins: the NMOS size of the ring's output inverters
Np y a vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: near-balanced edges from a full-swing input
.ends outbuf_bench_inv

* Supplies
vdrv vdrv 0 {vdd}
vsup vsup 0 {vdd}
ven dccen 0 pulse(0 {vdd} {ten} 20p 20p 1 2)

* Ring-like inputs
* common = 0 drives inn as the complement of inp, common = 1 as a copy half a period later.
vpi pi 0 pulse(0 {vdd} 0 {edge} {edge} {duty*per-edge} {per})
vni ni 0 pulse({vdd*(1-common)} {vdd*common} {common*per/2} {edge} {edge} {duty*per-edge} {per})
xpi1 pi pm vdrv 0 outbuf_bench_inv
xpi2 pm inp vdrv 0 outbuf_bench_inv
xni1 ni nm vdrv 0 outbuf_bench_inv
xni2 nm inn vdrv 0 outbuf_bench_inv
cw_inp inp 0 {1f*cscale*wscale}
cw_inn inn 0 {1f*cscale*wscale}

* Block and its loads
xdut vsup 0 inp inn dccen out outb outbuf
cw_out out 0 {10f*cscale*wscale}
cw_outb outb 0 {10f*cscale*wscale}
csw_out out 0 20f
csw_outb outb 0 20f

.options method=trap
.control
set num_threads=1
set names = ( a40 a50 a60 b40 b60 )
let dutylist = 0*vector(6)
let commonlist = 0*vector(6)
let dutylist[1] = 0.4
let dutylist[2] = 0.5
let dutylist[3] = 0.6
let dutylist[4] = 0.4
let dutylist[5] = 0.6
let commonlist[4] = 1
let commonlist[5] = 1

foreach k 1 2 3 4 5
  set case = $names[$k]
  let d = dutylist[$k]
  let c = commonlist[$k]
  alterparam duty = $&d
  alterparam common = $&c
  reset
  echo "outbuf: case $case, inp duty $&d, common $&c"
  tran 0.1p 130n 0 1p

  * Power over the last 10 cycles
  meas tran isup avg i(vsup) from=127.5n to=130n
  let power = -isup*v(vsup)[0]*1e3
  echo "power_mw_$case = $&power"

  * Duty from the time spent above mid-supply
  linearize v(out) v(outb) v(inp) v(xdut.vctl) v(vsup)
  let vh = v(vsup)[0]/2
  let step = time[1] - time[0]
  let n = length(time)
  let cyc = floor(250p/step + 0.5)
  let tout = integ(v(out) gt vh)
  let toutb = integ(v(outb) gt vh)
  let tinp = integ(v(inp) gt vh)

  * Averages over 8 cycles before enable and 8 cycles at the end
  let i1 = floor(18n/step)
  let i2 = i1 + 8*cyc
  let i4 = n - 1
  let i3 = i4 - 8*cyc
  let din = 100*(tinp[i4] - tinp[i3])/(8*250p)
  let doff = 100*(tout[i2] - tout[i1])/(8*250p)
  let doffb = 100*(toutb[i2] - toutb[i1])/(8*250p)
  let don = 100*(tout[i4] - tout[i3])/(8*250p)
  let donb = 100*(toutb[i4] - toutb[i3])/(8*250p)

  * Settling: last cycle whose duty is more than 0.25% from the final value
  let ie = floor(20n/step)
  let dcyc = 100*(tout[ie+cyc,i4] - tout[ie,i4-cyc])/250p
  let late = abs(dcyc - don) gt 0.25
  let ilast = vecmax(late*vector(length(late)))
  let settle = (ilast*step + 250p)*1e9
  let vctl_off = v(xdut.vctl)[i2]
  let vctl_on = v(xdut.vctl)[i4]

  echo "duty_in_$case = $&din"
  echo "duty_out_off_$case = $&doff"
  echo "duty_outb_off_$case = $&doffb"
  echo "duty_out_on_$case = $&don"
  echo "duty_outb_on_$case = $&donb"
  echo "settle_ns_$case = $&settle"
  echo "vctl_off_$case = $&vctl_off"
  echo "vctl_on_$case = $&vctl_on"

  * Judge both outputs against 50 +/- 1.5 %
  let good = (abs(don - 50) lt 1.5) and (abs(donb - 50) lt 1.5)
  echo "check_duty_$case = $&good"
  destroy all
end
.endc
.end
