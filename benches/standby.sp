* standby: idle current of the whole macro after a read
.include ../circuits/efuse128.spice
.include ../circuits/efuse_column.spice
.include ../circuits/control_shifters.spice

* KLU factors the whole macro's matrix about twice as fast as the default solver here
* (5.2 against about 10 minutes at fast, the same current within 0.3%)
.options klu

* supplies, the macro's pins apart from the bench's own vcore
vvdd vdd 0 {vdd}
vvcore vcore 0 {vcore}
vvcoretb vcoretb 0 {vcore}

* pad open, with its bond-pad capacitance
cpad vpgm 0 1p

* control inputs from kit buffers on vcore: switch on at 0.2 us, one read of row 0 at 2 us
vpwsw pwsw_s 0 pwl(0 0 200n 0 201n {vcore})
vpre pre_s 0 pwl(0 {vcore} 2000n {vcore} 2001n 0 2250n 0 2251n {vcore})
vrd rd_s 0 pwl(0 0 2050n 0 2051n {vcore} 2250n {vcore} 2251n 0)
vlb lb_s 0 pwl(0 {vcore} 2050n {vcore} 2051n 0 2250n 0 2251n {vcore})
vsaen saen_s 0 pwl(0 0 2100n 0 2101n {vcore} 2200n {vcore} 2201n 0)
vlow low_s 0 0
xbpwsw pwsw_s 0 0 vcoretb vcoretb pwsw sky130_fd_sc_hd__buf_2
xbpre pre_s 0 0 vcoretb vcoretb pre sky130_fd_sc_hd__buf_2
xbrd rd_s 0 0 vcoretb vcoretb rd sky130_fd_sc_hd__buf_2
xblb lb_s 0 0 vcoretb vcoretb lb sky130_fd_sc_hd__buf_2
xbsaen saen_s 0 0 vcoretb vcoretb saen sky130_fd_sc_hd__buf_2
xblow low_s 0 0 vcoretb vcoretb low sky130_fd_sc_hd__buf_2

* macro: address 0, no program, no pvr
xmacro low low low low low low low low low rd pre lb low saen pwsw
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddok vpgmhi vdd vcore vpgm 0 efuse128

* next stage: shadow-register inputs on the bench's vcore
xl0 d0 0 0 vcoretb vcoretb q0 sky130_fd_sc_hd__buf_2
xl1 d1 0 0 vcoretb vcoretb q1 sky130_fd_sc_hd__buf_2
xl2 d2 0 0 vcoretb vcoretb q2 sky130_fd_sc_hd__buf_2
xl3 d3 0 0 vcoretb vcoretb q3 sky130_fd_sc_hd__buf_2
xl4 d4 0 0 vcoretb vcoretb q4 sky130_fd_sc_hd__buf_2
xl5 d5 0 0 vcoretb vcoretb q5 sky130_fd_sc_hd__buf_2
xl6 d6 0 0 vcoretb vcoretb q6 sky130_fd_sc_hd__buf_2
xl7 d7 0 0 vcoretb vcoretb q7 sky130_fd_sc_hd__buf_2
xl8 d8 0 0 vcoretb vcoretb q8 sky130_fd_sc_hd__buf_2
xl9 d9 0 0 vcoretb vcoretb q9 sky130_fd_sc_hd__buf_2
xl10 d10 0 0 vcoretb vcoretb q10 sky130_fd_sc_hd__buf_2
xl11 d11 0 0 vcoretb vcoretb q11 sky130_fd_sc_hd__buf_2
xl12 d12 0 0 vcoretb vcoretb q12 sky130_fd_sc_hd__buf_2
xl13 d13 0 0 vcoretb vcoretb q13 sky130_fd_sc_hd__buf_2
xl14 d14 0 0 vcoretb vcoretb q14 sky130_fd_sc_hd__buf_2
xl15 d15 0 0 vcoretb vcoretb q15 sky130_fd_sc_hd__buf_2
xlok vddok 0 0 vcoretb vcoretb qok sky130_fd_sc_hd__buf_2
xlhi vpgmhi 0 0 vcoretb vcoretb qhi sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save i(vvdd) i(vvcore) v(vpgm) v(vdd)
tran 1n 5u 0 10n
meas tran idd_vdd avg i(vvdd) from=4u to=5u
meas tran idd_vcore avg i(vvcore) from=4u to=5u
meas tran vpgm_idle find v(vpgm) at=5u
let idd = -(idd_vdd + idd_vcore)*1e6
print idd
echo "idd_ua = $&idd"
.endc
.end
