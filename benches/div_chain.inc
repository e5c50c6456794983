* divider cells with their loads, included by the div_ decks

.include build/netlist/div2_tspc.spice
.include build/netlist/div16.spice
.include build/netlist/div2_ref.spice
.option method=trap

.param edge={25p*6.4e9/fin} release={0.2n + 2.75/fin}

* one supply per cell
vdd_tspc vdd_tspc 0 {vdd}
vdd_div16 vdd_div16 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
vdd_load vdd_load 0 {vdd}

* vco-rate clock and div_rst_n, released in the middle of a low phase
vclock clock_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fin - edge} {1/fin})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
rreset reset_source rst_n 50

xdiv2 clk rst_n clk_half vdd_tspc 0 div2_tspc
xdiv16 clk_half rst_n fb vdd_div16 0 div16

* fb load: one pfd nand input and the logic's counter
xpfd_n1 pfd_nand fb pfd_stack 0 sg13_lv_nmos w=2u l=0.13u
xpfd_n2 pfd_stack vdd_load 0 0 sg13_lv_nmos w=2u l=0.13u
xpfd_p1 pfd_nand fb vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xpfd_p2 pfd_nand vdd_load vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
xcounter fb 0 cap_cmim w=1.83u l=1.83u

* reference from 50 ohm with 50 ps edges
vref ref_source 0 pulse(0 {vdd} 0.3n 50p 50p 2.45n 5n)
rref ref_source ref_in 50
xdivref ref_in rst_n clk_ctl vdd_ref 0 div2_ref
xlogic clk_ctl 0 cap_cmim w=1.83u l=1.83u
