Peahold model: one npn13G2 unit and one rppd unit of each string, over temperature

* the core's own unit, diode-connected, self-heating off as in the core
Vbe q 0 0.6
Xq q q 0 0 npn13G2 Nx=1 selft=0

* string units, 0.1 V across
Vcore rcore 0 0.1
Xcore rcore 0 0 rppd w=4u l=9.8u b=0
Vdivider rdivider 0 0.1
Xdivider rdivider 0 0 rppd w=4u l=117u b=0

.control
set wr_singlescale
set wr_vecnames

foreach temperature -20 0 27 50 85
  option temp=$temperature
  dc Vbe 0.3 1.0 2m
  let current = -i(Vbe)
  wrdata diode_{$temperature}.txt current
end

dc temp -20 85 5
let core_ohms = -0.1 / i(Vcore)
let divider_ohms = -0.1 / i(Vdivider)
wrdata units.txt core_ohms divider_ohms
.endc
.end
