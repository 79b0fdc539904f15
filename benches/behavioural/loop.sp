* Behavioural fabric clock loop at the plan's numbers

* plan numbers at typical, N = 32
.param iint=12u kratio=8 rfilt=2.7k c1=28.8p c2=3.6p
.param kvco=1.7g f0=3.2g ndiv=32 vref=0.4 tstep=1n treset=0.7n

* reference, earlier than the feedback by the phase step
Vref refa 0 pulse(0 1 {5n - tstep} 20p 20p 5n 10n)

* ring and dividers as one phase integrator in cycles of fb
Bphase 0 phase I = (f0 + kvco*(v(vint) - vref) + kvco*(v(vprop) - vref)) / ndiv
Cphase phase 0 1
Bfb fba 0 V = (v(phase) - floor(v(phase))) < 0.5 ? 1 : 0

* tristate PFD with a delayed reset
Aref [refa fba] [refd fbd] tobits
Aup one refd nil rst up upb dff
Adn one fbd nil rst dn dnb dff
Aand [up dn] rstnow and
Adly rstnow rst buffer
Aone [one_src] [one] tobit1
Vone one_src 0 1
Aout [up dn] [upa dna] toanalog

* integral and proportional pumps
Bint 0 vint I = iint * (v(upa) - v(dna))
Bprop 0 vprop I = kratio * iint * (v(upa) - v(dna))

* dual-path filter
C1 vint 0 {c1}
R1 vprop vrefn {rfilt}
C2 vprop 0 {c2}
Vvref vrefn 0 {vref}

.model tobits adc_bridge(in_low=0.5 in_high=0.5)
.model tobit1 adc_bridge(in_low=0.5 in_high=0.5)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model buffer d_buffer(rise_delay={treset} fall_delay=10p)

.ic v(phase)=0.5 v(vint)=0.4 v(vprop)=0.4
.tran 2p 1.6u 0 2p uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.dat v(refa) v(fba) v(vint) v(vprop)
.endc
.end
