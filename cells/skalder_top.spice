* Skalder top level: ladder, bias, clocks and start-up trim
.subckt skalder_top vdd vss inp inn outp outn iref clk rst_n trim_done

* bias and clocks
xbias vdd vss iref vbn vbs vbc vbp vbpc vref vbyp idac isense bias_gen
xclock vdd vss clk clkd p1 p1b p2 p2b p1e p1eb p2e p2eb pse pseb clock_gen

* ladder: odd cells take inputs on p1, even cells on p2
* Negative coefficients are crossed pairs: every branch back toward the input enters p on n.
xint1 vdd vss inp inn x1p x1n x2p x2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cmfb1 cmfb1 si_int1
xint2 vdd vss x2p x2n x1n x1p x3p x3n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cmfb2 cmfb2 si_int2
xint3 vdd vss x3p x3n x2n x2p x4p x4n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cmfb3 cmfb3 si_int3
xint4 vdd vss x4p x4n x3n x3p x5p x5n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cmfb4 cmfb4 si_int4
xint5 vdd vss x5p x5n x4n x4p o5p o5n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cmfb5 cmfb5 si_int5

* trim path: the DAC adds at si_int5's output, ahead of the switch to the sense load
xdac vdd vss code0 code1 code2 code3 code4 code5 code6 enable idac o5p o5n trim_dac
xsense vdd vss o5p o5n outp outn cmpp cmpn cal calb cross crossb isense p1 p1b p2 p2b sense_load
xcomparator vdd vss cmpp cmpn p1eb cmp cmpb strongarm

* trim logic verilated (make rtl) through d_cosim, behind real CMOS drivers
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar d_cosim simulation="$ROOT/build/rtl/trim_sar_cosim.so"
aadc [clkd rst_n cmp_d] [clk_l rst_l cmp_l] to_logic
asar [cmp_l rst_l clk_l] [done_l cross_l cal_l enable_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0] sar
adac [code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6 enable_l cal_l cross_l done_l]
+ [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 enable_d cal_d cross_d done_d] to_analog
xio vdd vss cmp cmp_d code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 enable_d cal_d cross_d done_d
+ code0 code1 code2 code3 code4 code5 code6 enable enableb cal calb cross crossb trim_done trim_io

* wire-load estimates between blocks
cw_x1p x1p vss 30f
cw_x1n x1n vss 30f
cw_x2p x2p vss 30f
cw_x2n x2n vss 30f
cw_x3p x3p vss 30f
cw_x3n x3n vss 30f
cw_x4p x4p vss 30f
cw_x4n x4n vss 30f
cw_x5p x5p vss 30f
cw_x5n x5n vss 30f
cw_o5p o5p vss 40f
cw_o5n o5n vss 40f
cw_cmpp cmpp vss 10f
cw_cmpn cmpn vss 10f
.ends
