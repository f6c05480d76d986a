.subckt mystic_null vdd vss vref clk rst_n cal_done

* CORE AND START-UP
Xcore vdd vss g a b vref ibias h core
Xstart vdd vss g core_ok h startup

* AMPLIFIER AND CALIBRATION SWITCHES
* +in on A and -in switched, because a rise of h raises the core current.
Xamp vdd vss a inn out ibias cc rst1 d5 d4 d3 d2 d1 d0 half cal_done core_ok amp
Xswitch vdd vss a b inn out h loop sel cal_switches

* DECISION
Xmid vdd vss mid_en vmid mid_tap
Xlatch vdd vss out vmid lclk dec latch

* LOGIC
Xlogic vdd vss clk rst_n core_ok dec d5 d4 d3 d2 d1 d0 half loop sel cc rst1 lclk mid_en cal_done logic_if

* WIRE LOADS BETWEEN BLOCKS
XCWg g vss cparasitic c=5f
XCWh h vss cparasitic c=5f
XCWa a vss cparasitic c=5f
XCWb b vss cparasitic c=5f
XCWvref vref vss cparasitic c=5f
XCWibias ibias vss cparasitic c=5f
XCWcore_ok core_ok vss cparasitic c=5f
XCWinn inn vss cparasitic c=5f
XCWout out vss cparasitic c=5f
XCWvmid vmid vss cparasitic c=5f
XCWdec dec vss cparasitic c=5f
XCWlclk lclk vss cparasitic c=5f
XCWmid_en mid_en vss cparasitic c=5f
XCWcc cc vss cparasitic c=5f
XCWrst1 rst1 vss cparasitic c=5f
XCWloop loop vss cparasitic c=5f
XCWsel sel vss cparasitic c=5f
XCWhalf half vss cparasitic c=5f
XCWd5 d5 vss cparasitic c=5f
XCWd4 d4 vss cparasitic c=5f
XCWd3 d3 vss cparasitic c=5f
XCWd2 d2 vss cparasitic c=5f
XCWd1 d1 vss cparasitic c=5f
XCWd0 d0 vss cparasitic c=5f
XCWcal_done cal_done vss cparasitic c=5f
XCWclk clk vss cparasitic c=5f
XCWrst_n rst_n vss cparasitic c=5f
.ends mystic_null
