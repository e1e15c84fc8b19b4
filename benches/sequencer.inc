* The sequencer RTL between the IP's pins and the analog top. The deck gives the
* clock's control voltage (0 V runs it, 1 V stops it), the pins en, refresh_req, period0 and
* period1, steps_from (below), and the model line for the compiled RTL (its path must stay in
* the deck). The RTL's input vector din carries, from its top bit, clk, en, refresh_req, por_n,
* period1 and period0, in the order of the Aseq line.

* clock, a digital source with rising edges at multiples of 0.5 us
* The RTL cannot step back. A sawtooth puts an analog breakpoint 16 ns before every clock edge,
* so a step that ngspice rejects after the RTL has run an edge never reaches back more than
* one 10 ns RTL tick, whatever the deck's maximum step. The breakpoints start at steps_from,
* a multiple of 0.5 us before which the RTL's outputs cannot change.
Vsteps step_marks 0 pwl(0 0 235n 0 485n 1) r=235n td={steps_from}
Rsteps step_marks 0 1Meg
Aclock clock_control clk clock_source
.model clock_source d_osc(cntl_array=[-1 0 0.5 1] freq_array=[2e6 2e6 1 1] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n)

Ain [en refresh_req por_n period0 period1] [en_d refresh_req_d por_n_d period0_d period1_d] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
Aseq [clk en_d refresh_req_d por_n_d period1_d period0_d] [core_on_d core_onb_d samp_d sampb_d gopen_d gopenb_d
+ boost_d boostb_d bypass_d bypassb_d bufen_d bufenb_d ready_d] sequencer
Aout [core_on_d core_onb_d samp_d sampb_d gopen_d gopenb_d boost_d boostb_d bypass_d bypassb_d
+ bufen_d bufenb_d ready_d] [core_on_o core_onb_o samp_o sampb_o gopen_o gopenb_o boost_o boostb_o
+ bypass_o bypassb_o bufen_o bufenb_o ready_o] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=5n t_fall=5n)

* logic output drive, about 2 kohm a cell
Rcore core_on_o core_on 2k
Rcoreb core_onb_o core_onb 2k
Rsamp samp_o samp 2k
Rsampb sampb_o sampb 2k
Rgopen gopen_o gopen 2k
Rgopenb gopenb_o gopenb 2k
Rboost boost_o boost 2k
Rboostb boostb_o boostb 2k
Rbypass bypass_o bypass 2k
Rbypassb bypassb_o bypassb 2k
Rbufen bufen_o bufen 2k
Rbufenb bufenb_o bufenb 2k
Rready ready_o ready 2k
Cready ready 0 50f

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bypass bypassb
+ bufen bufenb peahold
Rload vref 0 1Meg
Cload vref 0 5p
