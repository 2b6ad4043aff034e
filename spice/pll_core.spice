* Fabric clock PLL core: the leaf cells wired together
* vctrl and vint are brought out for test only; leave them open in use.

.subckt pll_core vdd vss ref clk_out vctrl vint
+ band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 cp_en force_up preset_en vctrl_en sel2 sel1 sel0
+ rst_n p2 p1 p0 s1 s0 below above pcnt3 pcnt2 pcnt1 pcnt0 bias_fast

* BIAS AND REFERENCES
xbias vdd vss ref iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up cp
xlpf vctrl vint vss lpf
xpreset vdd vss vctrl vint vref preset_en vctrl_en preset
xwin vdd vss vint vlo vhi vbn below above win

* OSCILLATOR AND OUTPUT
xvco vdd vss vctrl vbn band3 band2 band1 band0 osc bias_fast vco
xobuf vdd vss osc clk_out obuf

* DIVIDER
xpresc vdd vss osc mc pout presc
xcnt vdd vss pout rst_n p2 p1 p0 s1 s0 mc fb pcnt3 pcnt2 pcnt1 pcnt0 cnt
.ends
