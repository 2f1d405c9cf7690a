* wale_div delay from ph0 to fb_clk, for the loop model
.param tclk=1.25n ratio=16 tstop=50n
.param treset=5.37n
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}

* PH0 AND CODES
vph0 ph0source 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rph0 ph0source ph0 50
vreset rst_n 0 pwl(0 0 {treset} 0 {treset+100p} {vdd})
vn0 n0 0 {bit(ratio,0)}
vn1 n1 0 {bit(ratio,1)}
vn2 n2 0 {bit(ratio,2)}
vn3 n3 0 {bit(ratio,3)}
vn4 n4 0 {bit(ratio,4)}

* DEVICE UNDER TEST
xdiv ph0 fb_clk n0 n1 n2 n3 n4 rst_n vdda 0 wale_div

* LOADS
* The PFD's feedback input and the logic's counter with their wire
xpfd 0 fb_clk up upb dn dnb wide vdda 0 wale_pfd
cfb fb_clk 0 20f

.options method=trap
.tran {tclk/50} {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata div_16.txt v(ph0) v(fb_clk)
.endc
.end
