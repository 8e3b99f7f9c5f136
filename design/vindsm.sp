* vindsm modulator
.subckt vindsm inp inn refp refn phi1 phi2 rst_n dither_en code1 code0 vdd vss

* clocks and bias
xclock phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd vss clockgen
xbias ibias1 ibias2 vdd vss bias
xchop p2db p2d chop1 chop1b chop2 chop2b vdd vss chopgen

* loop filter
xint1 inp inn refp refn vcm x1p x1n ibias1 p1 p1b p1d p1db p2 p2b
+ hi0 hib0 lo0 lob0 hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 chop1 chop1b chop2 chop2b vdd vss integrator1
xint2 x1p x1n refn vcm x2p x2n ibias2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss integrator2

* quantizer
xquant inp inn x1p x1n x2p x2n refp refn vcm t0 t1 t2 valid0 valid1 valid2
+ p1 p1b p1d p1db p2 p2b p2d p2db clkc dither_up dither_up_b dither_down dither_down_b
+ dither_hold dither_hold_b vdd vss quantizer

* DAC drivers
xdrive0 sel0 ready p2d p2late hi0 hib0 lo0 lob0 vdd vss dacdrv
xdrive1 sel1 ready p2d p2late hi1 hib1 lo1 lob1 vdd vss dacdrv
xdrive2 sel2 ready p2d p2late hi2 hib2 lo2 lob2 vdd vss dacdrv

* DWA logic
* Bridge and logic delays are the slow-corner decision-path budget (3 ns), used at every corner.
ain [dither_en rst_n p1 valid2 valid1 valid0 t2 t1 t0]
+ [d_dither_en d_rst_n d_clock d_valid2 d_valid1 d_valid0 d_t2 d_t1 d_t0] logic_in
adwa [d_dither_en d_rst_n d_clock d_valid2 d_valid1 d_valid0 d_t2 d_t1 d_t0]
+ [d_hold_b d_hold d_down_b d_down d_up_b d_up d_code1 d_code0 d_ready d_sel2 d_sel1 d_sel0] dwa_logic
aout [d_hold_b d_hold d_down_b d_down d_up_b d_up d_code1 d_code0 d_ready d_sel2 d_sel1 d_sel0]
+ [dither_hold_b dither_hold dither_down_b dither_down dither_up_b dither_up code1 code0 ready sel2
+ sel1 sel0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n)
.model dwa_logic d_cosim(simulation="$ROOT/build/cosim/dwa_cosim.so" delay=2n)
* An unknown logic output is driven low. sel and ready at 0 give every DAC driver a code 0 drive
* on p2late, through its break-before-make interlock. At vdd/2 a driver decoded whatever its gate
* thresholds read and drew 26 uA of crowbar current (tt).
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n input_load=1f)
.ends vindsm
