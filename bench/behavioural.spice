* Behavioural stand-ins for bench use only; never part of the product netlist.
* Their ports match the cells that they replace.

* OSCILLATOR AND DIVIDER, FITTED
* f(vctrl) = c0 + c1*v + c2*v^2 + c3*v^3 is fitted to the ring at the corner.
* phi counts feedback cycles and holds while en is low, as the counters do in reset.
* The divider's fitted delay td shifts the edge.
* N = 4P + S follows the divider pins as the cnt cell reads them, with p2 alone selecting P = 4. A change of N
* takes effect at once on the rate of phi, so a step just after an fb edge gives the next cycle the new N whole.
.subckt bvcodiv vdd vss vctrl en p2 p1 p0 s1 s0 fb c0=4.75e9 c1=4e9 c2=0 c3=0 td=100p
Bp2 q2 vss V = (1 + tanh(40*(v(p2, vss)/v(vdd, vss) - 0.5)))/2
Bp1 q1 vss V = (1 + tanh(40*(v(p1, vss)/v(vdd, vss) - 0.5)))/2
Bp0 q0 vss V = (1 + tanh(40*(v(p0, vss)/v(vdd, vss) - 0.5)))/2
Bs1 r1 vss V = (1 + tanh(40*(v(s1, vss)/v(vdd, vss) - 0.5)))/2
Bs0 r0 vss V = (1 + tanh(40*(v(s0, vss)/v(vdd, vss) - 0.5)))/2
Bn n vss V = 4*(4*v(q2, vss) + (1 - v(q2, vss))*(2*v(q1, vss) + v(q0, vss))) + 2*v(r1, vss) + v(r0, vss)
Bphi vss phi I = 1e-9*v(en, vss)/v(vdd, vss)*(c0 + c1*v(vctrl) + c2*v(vctrl)**2 + c3*v(vctrl)**3)/max(v(n, vss), 1)
Cphi phi vss 1n
Bfb edge vss V = v(vdd, vss)*0.5*(1 + tanh(60*sin(2*pi*(v(phi, vss) - td*c0/max(v(n, vss), 1)))))
Rfb edge fb 200
.ends

* OSCILLATOR ALONE, same ports as vco
.subckt bvco vdd vss vctrl vbn band3 band2 band1 band0 out bias_fast c0=4.75e9 c1=4e9 c2=0 c3=0
Bphi vss phi I = 1e-9*(c0 + c1*v(vctrl) + c2*v(vctrl)**2 + c3*v(vctrl)**3)
Cphi phi vss 1n
Bout edge vss V = v(vdd, vss)*0.5*(1 + tanh(8*sin(2*pi*v(phi, vss))))
Rout edge out 200
.ends

* DIVIDER ALONE, prescaler and counters in one
.subckt bdiv vdd vss clk fb n=19
aclk [clk] [dclk] bdiv_in
adiv dclk dfb bdiv_count
afb [dfb] [fb] bdiv_out
.model bdiv_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model bdiv_count d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count=0 rise_delay=1e-13 fall_delay=1e-13)
.model bdiv_out dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends

* PHASE-FREQUENCY DETECTOR, same ports as pfd
.subckt bpfd vdd vss ref fb up upb dn dnb
ain [ref fb] [dref dfb] bpfd_in
aone one bpfd_one
azero zero bpfd_zero
aup one dref zero reset qup qupb bpfd_ff
adn one dfb zero reset qdn qdnb bpfd_ff
aand [qup qdn] reset bpfd_and
aout [qup qupb qdn qdnb] [up upb dn dnb] bpfd_out
.model bpfd_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model bpfd_one d_pullup
.model bpfd_zero d_pulldown
.model bpfd_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model bpfd_and d_and(rise_delay=30p fall_delay=30p)
.model bpfd_out dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends

* CHARGE PUMP, same ports as cp; 15 uA with the output limited at the rails
.subckt bcp vdd vss upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up icp=15u
Bcp vss vctrl I = icp*(0.5 - 0.5*tanh(40*(v(upb, vss)/v(vdd, vss) - 0.5)))*tanh(20*v(vdd, vctrl))
+ - icp*(0.5 + 0.5*tanh(40*(v(dn, vss)/v(vdd, vss) - 0.5)))*tanh(20*v(vctrl, vss))
Riref iref vss 60k
.ends
