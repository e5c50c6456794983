* divider cells held in reset with every clock at mid-rail, included by the div_reset_ decks

.include build/netlist/div2_tspc.spice
.include build/netlist/div16.spice
.include build/netlist/div2_ref.spice
.option method=trap

vdd_cells vdd_cells 0 {vdd}
vdd_load vdd_load 0 {vdd}

* a stalled clock, the worst input for the reset hold
vclock clock_source 0 {vdd/2}
rclock clock_source clk 50
vreset reset_source 0 0
rreset reset_source rst_n 50

xdiv2 clk rst_n clk_half vdd_cells 0 div2_tspc
xdiv16 clk rst_n fb vdd_cells 0 div16
xdivref clk rst_n clk_ctl vdd_cells 0 div2_ref

xpfd_n1 pfd_nand fb pfd_stack 0 sg13_lv_nmos w=2u l=0.13u
xpfd_n2 pfd_stack vdd_load 0 0 sg13_lv_nmos w=2u l=0.13u
xpfd_p1 pfd_nand fb vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xpfd_p2 pfd_nand vdd_load vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xcounter fb 0 cap_cmim w=1.83u l=1.83u
xlogic clk_ctl 0 cap_cmim w=1.83u l=1.83u

.control
set num_threads=1
tran 10p 5n
let vdd_value = mean(v(vdd_cells))
let failed = 0

* lowest output level after the start-up transient
let clk_half_min = -1
let fb_min = -1
let clk_ctl_min = -1
meas tran clk_half_min min v(clk_half) from=1n to=5n
meas tran fb_min min v(fb) from=1n to=5n
meas tran clk_ctl_min min v(clk_ctl) from=1n to=5n
let clk_half_hold_pct = 100*clk_half_min/vdd_value
let fb_hold_pct = 100*fb_min/vdd_value
let clk_ctl_hold_pct = 100*clk_ctl_min/vdd_value
if (clk_half_hold_pct lt 90) | (fb_hold_pct lt 90) | (clk_ctl_hold_pct lt 90)
  let failed = failed + 1
end

print clk_half_hold_pct fb_hold_pct clk_ctl_hold_pct
print failed
if failed gt 0
  quit 1
end
.endc
