* Fagri dividers

* feedback divider, N = 8 to 31
* The first fb rising edge comes 8 ck cycles (N below 16) or 16 ck cycles (N of 16 and up)
* after the ck rising edge that samples div_rst low, so a bench can start the loop in lock.
.subckt fbdiv ck n0 n1 n2 n3 n4 div_rst fb vdd vss
xcontrol ck div_rst n4 mod_outb3 mod_in2 rst rstb vdd vss div_ctrl
xcell0 ck mod_out1 n0 rst rstb clock1 fb mod_outb0 vdd vss div23
xcell1 clock1 mod_out2 n1 rst rstb clock2 mod_out1 mod_outb1 vdd vss div23
xcell2 clock2 mod_in2 n2 rst rstb clock3 mod_out2 mod_outb2 vdd vss div23
xcell3 clock3 vdd n3 rst rstb clock4 mod_out3 mod_outb3 vdd vss div23
.ends fbdiv

* post-divider, 1, 2 or 4
.subckt postdiv ck pdiv0 pdiv1 out vdd vss
xhalf ck div2 vdd vss tspc_div2
xquarter div2 div4 vdd vss tspc_div2
xselect ck div2 div4 pdiv0 pdiv1 out vdd vss pdiv_sel
.ends postdiv
