.subckt core vdd vss g a b vref ibias h

* PMOS MIRROR
XMP1 a g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ moderate inversion, matched to MP2
XMP2 b g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ moderate inversion
XMP3 z g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ moderate inversion
XMPB ibias g vdd vdd sg13_lv_pmos w=5.2u l=10u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 0.4 of a unit for the amplifier bias

* G DRIVER
* G follows vdd through the diode, while the amplifier sets the core current through MX from h,
* which is referenced to vss like the amplifier's output and its Miller capacitor.
XMPD g g vdd vdd sg13_lv_pmos w=13u l=10u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ diode, one unit, so the legs mirror its current
XMX g h mxs vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long device for a low VTH, so h sits mid-rail at 0.9 V
XRX mxs vss vss rhigh w=1u l=960u b=0 $ about 1.3 Mohm: gm near a tenth of the diode's, weakens the feedback through the amplifier bias, bounds the core current

* PTAT PAIR AND RESISTORS
Xpair a x vss pair_array
Xres b x z d vref vss res_string

* CTAT DIODE
XM3A d d d_1 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ thick oxide, VTH spread a smaller share of VGS
XM3B d_1 d vss vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* WIRE LOADS
XCWA a vss cparasitic c=5f
XCWB b vss cparasitic c=5f
XCWX x vss cparasitic c=5f
XCWZ z vss cparasitic c=5f
XCWD d vss cparasitic c=5f
XCWMXS mxs vss cparasitic c=5f
XCWVREF vref vss cparasitic c=5f
.ends
