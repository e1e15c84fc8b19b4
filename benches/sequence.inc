* Sequencer stand-in for decks that run several transients in one deck (the RTL in
* d_cosim runs once a process). It replays the sequencer's timing: a first wake at
* t_en with the switches opening at t_open, then a refresh whose core turns on at
* t_refresh. The refresh closes the switches 5 clocks later and opens them 2 clocks after
* that. The cycle, mismatch, droop, powerup, vddd and clock benches run the RTL itself.
.param t_en=1u t_open=3.5u t_refresh=1
.param edge=5n

* clock period, 2 MHz unless a clock study moves it
.param tclk=0.5u

* first wake: core, switches, guard open, boost and buffer from en
* The boost ends three clocks before the opening and the hold filter's bypass two.
Vcore core_on_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd} {t_open+tclk} {vddd} {t_open+tclk+edge} 0
+ {t_refresh} 0 {t_refresh+edge} {vddd} {t_refresh+8*tclk} {vddd} {t_refresh+8*tclk+edge} 0)
Vcoreb core_onb_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0 {t_open+tclk} 0 {t_open+tclk+edge} {vddd}
+ {t_refresh} {vddd} {t_refresh+edge} 0 {t_refresh+8*tclk} 0 {t_refresh+8*tclk+edge} {vddd})
Vsamp samp_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd} {t_open} {vddd} {t_open+edge} 0
+ {t_refresh+5*tclk} 0 {t_refresh+5*tclk+edge} {vddd} {t_refresh+7*tclk} {vddd} {t_refresh+7*tclk+edge} 0)
Vsampb sampb_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0 {t_open} 0 {t_open+edge} {vddd}
+ {t_refresh+5*tclk} {vddd} {t_refresh+5*tclk+edge} 0 {t_refresh+7*tclk} 0 {t_refresh+7*tclk+edge} {vddd})
Vgopen gopen_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd} {t_open+tclk/2} {vddd} {t_open+tclk/2+edge} 0
+ {t_refresh+4.5*tclk} 0 {t_refresh+4.5*tclk+edge} {vddd} {t_refresh+7.5*tclk} {vddd} {t_refresh+7.5*tclk+edge} 0)
Vgopenb gopenb_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0 {t_open+tclk/2} 0 {t_open+tclk/2+edge} {vddd}
+ {t_refresh+4.5*tclk} {vddd} {t_refresh+4.5*tclk+edge} 0 {t_refresh+7.5*tclk} 0 {t_refresh+7.5*tclk+edge} {vddd})
Vboost boost_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd} {t_open-3*tclk} {vddd} {t_open-3*tclk+edge} 0)
Vboostb boostb_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0 {t_open-3*tclk} 0 {t_open-3*tclk+edge} {vddd})
Vbypass bypass_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd} {t_open-2*tclk} {vddd} {t_open-2*tclk+edge} 0)
Vbypassb bypassb_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0 {t_open-2*tclk} 0 {t_open-2*tclk+edge} {vddd})
Vbufen bufen_s 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddd})
Vbufenb bufenb_s 0 pwl(0 {vddd} {t_en} {vddd} {t_en+edge} 0)

* logic output drive, about 2 kohm a cell
Rcore core_on_s core_on 2k
Rcoreb core_onb_s core_onb 2k
Rsamp samp_s samp 2k
Rsampb sampb_s sampb 2k
Rgopen gopen_s gopen 2k
Rgopenb gopenb_s gopenb 2k
Rboost boost_s boost 2k
Rboostb boostb_s boostb 2k
Rbypass bypass_s bypass 2k
Rbypassb bypassb_s bypassb 2k
Rbufen bufen_s bufen 2k
Rbufenb bufenb_s bufenb 2k
Cpor por_n 0 20f
