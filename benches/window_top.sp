Top of the operating window: tail and input pair of the amplifier in the closed reference loop
.include ../circuits/core.sp
.include ../circuits/amp.sp
.include logic_pinned.sp
.include ../circuits/mystic_null.sp

* SUPPLY
Vdd vdd 0 PWL(0 0 10u {vdd})

* REFERENCE IN CLOSED LOOP, CODE 100000
Xdut vdd 0 vref 0 0 done mystic_null
XCref vref 0 cap_cmim w=36.5u l=36.5u
XMref 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.save v(xdut.a) v(xdut.xamp.cs) v(xdut.xamp.dn)
+ @n.xdut.xamp.xmt1.nsg13_lv_pmos[vds] @n.xdut.xamp.xmt1.nsg13_lv_pmos[vdss] @n.xdut.xamp.xmt1.nsg13_lv_pmos[ids]
+ @n.xdut.xamp.xpair.xmb1.nsg13_lv_pmos[vdss]

.control
* The step is held to 50 ns, because the slow corner stopped on a too small timestep in the ramp.
tran 100n 300u 0 50n

* SETTLED OPERATING POINT
* Averaged over the last 50 us, long after the loop has settled at every corner.
meas tran va avg v(xdut.a) from=250u to=300u
meas tran vcs avg v(xdut.xamp.cs) from=250u to=300u
meas tran vdn avg v(xdut.xamp.dn) from=250u to=300u
meas tran vsd_tail avg @n.xdut.xamp.xmt1.nsg13_lv_pmos[vds] from=250u to=300u
meas tran vdsat_tail avg @n.xdut.xamp.xmt1.nsg13_lv_pmos[vdss] from=250u to=300u
meas tran id_tail avg @n.xdut.xamp.xmt1.nsg13_lv_pmos[ids] from=250u to=300u
meas tran vdsat_pair avg @n.xdut.xamp.xpair.xmb1.nsg13_lv_pmos[vdss] from=250u to=300u
meas tran va_early find v(xdut.a) at=200u

* FIGURES
* The pair has its own well on cs, so its VSG does not move with the common mode, and the bound on
* VA is the settled VA plus the tail's saturation margin.
let va_mv = 1000*va
let vsg_pair_mv = 1000*(vcs - va)
let vsd_tail_mv = 1000*abs(vsd_tail)
let vsdsat_tail_mv = 1000*abs(vdsat_tail)
let tail_margin_mv = vsd_tail_mv - vsdsat_tail_mv
let va_max_mv = va_mv + tail_margin_mv
let vsd_pair_mv = 1000*(vcs - vdn)
let pair_margin_mv = vsd_pair_mv - 1000*abs(vdsat_pair)
let i_tail_na = 4e9*abs(id_tail)
let va_drift_mv = 1000*(va - va_early)
echo "va_mv = $&va_mv"
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsdsat_tail_mv = $&vsdsat_tail_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "va_max_mv = $&va_max_mv"
echo "vsd_pair_mv = $&vsd_pair_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "i_tail_na = $&i_tail_na"
echo "va_drift_mv = $&va_drift_mv"
.endc
.end
