* Peahold analog top: core, sample and hold, buffer, bias, reset and shifters
* The sequencer is RTL. Benches place it in d_cosim between por_n and the twelve
* vddd-domain controls below.
.subckt peahold vdda vddd vss vref por_n core_on core_onb samp sampb
+ gopen gopenb boost boostb bypass bypassb bufen bufenb

* bias and reset
Xbias vdda vss ibuf icore iok bias_ok pea_bias
Xpor vdda vddd vss amp_ok bias_ok por_n lsoff pea_por

* shifters, 1.2 V to vdda
Xls_core vddd vdda vss core_on core_onb core_on_hv core_onb_hv lsoff pea_ls
Xls_samp vddd vdda vss samp sampb samp_hv sampb_hv lsoff pea_ls
Xls_guard vddd vdda vss gopen gopenb guardb_hv guard_hv lsoff pea_ls
Xls_boost vddd vdda vss boost boostb boost_hv boostb_hv lsoff pea_ls
Xls_bypass vddd vdda vss bypass bypassb bypass_hv bypassb_hv lsoff pea_ls
Xls_bufen vddd vdda vss bufen bufenb bufen_hv bufenb_hv lsoff pea_ls

* bandgap core loop
Xcore vbg vss tail dp dn pea_core
Xamp vdda vss vbg tail dp dn icore iok core_on_hv core_onb_hv amp_ok pea_amp
Xstart vdda vss vbg core_on_hv core_onb_hv dp pea_startup

* sample, hold and buffer
Xsh vbg vhold vref samp_hv sampb_hv guard_hv guardb_hv bypass_hv bypassb_hv vdda vss pea_sh
Xbuf vdda vss vhold vref vref ibuf boost_hv boostb_hv bufen_hv bufenb_hv pea_buf

* wire loads
XWvbg vbg vss cparasitic c=20f
XWvhold vhold vss cparasitic c=5f
XWvref vref vss cparasitic c=20f
XWcore core_on_hv vss cparasitic c=10f
XWsamp samp_hv vss cparasitic c=10f
XWguard guard_hv vss cparasitic c=10f
.ends peahold
