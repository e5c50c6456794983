pfd supply power in lock, loaded by the pump
.param period=5n edge=50p start=1n hold_v=0.58

vdd vdd 0 {vdd}
vpfd pfd_supply 0 {vdd}
vmid vmid 0 {hold_v}
vhold hold 0 {hold_v}
vclr clr 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* ref and fb aligned, each from 50 ohm
vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb fb_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 50
rfb fb_source fb 50

* the pfd alone on its own supply
xpfd ref fb clr up upb dn dnb pfd_supply 0 pfd
icp vdd cp_ib 20u
iota vdd ota_ib 10u
xcp up upb dn dnb vdd 0 vmid cp_ib dum out vdd 0 cp
xota out dum ota_ib vdd 0 cp_ota
vsense out hold 0

.control
set num_threads=1
option method=trap
tran 2p 16n 0
let supply = 1e30
meas tran supply avg i(vpfd) from=5.5n to=15.5n
if supply > 1e29
  echo "a measurement failed"
  quit 1
end
let pfd_power_mw = -supply*v(vdd)[0]*1e3
echo "pfd_power_mw = $&pfd_power_mw"
.endc
.end
