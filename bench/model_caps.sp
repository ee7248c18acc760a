* MENCA model parameters: capacitances of the array, the switches, the CMFB and the ADC at 1 MHz
.param vdd=1.2 vcm=0.6 vic=0.6

vsup vdda 0 {vdd}
vref vref 0 {vcm}
vbcm vbcm 0 0.4

* array: the minus top plate driven, each plate across from it held at vcm through its own source
vtop top_m 0 dc {vcm} ac 1
vb0 bm0 0 {vcm}
vb1 bm1 0 {vcm}
vb2 bm2 0 {vcm}
vb3 bm3 0 {vcm}
vc2 c2m 0 {vcm}
xarray top_m vref bm0 bm1 bm2 bm3 vref vref vref vref c2m vref 0 menca_caparray

* the ADC's hold capacitor
vadc adc 0 dc 0 ac 1
xcadc adc 0 cap_cmim w=25.8u l=25.8u m=1

* reset switch, open: its output side and its virtual-ground side
vrsto rsto 0 dc {vcm} ac 1
xrsto rsto vref 0 vref vdda 0 menca_rst
vrstv rstv 0 dc {vcm} ac 1
xrstv vref rstv 0 vref vdda 0 menca_rst

* switch unit on the output: open on one side (precharge, C2 to vcm), and closed (C2 to the output)
vtgo tgo 0 dc {vcm} ac 1
xtgo vref tgo 0 vdda 0 menca_tg
vtgc tgc 0 dc {vcm} ac 1
xtgc tgc tgc vdda vdda 0 menca_tg

* CMFB in the amplification phase, outputs driven differentially; cmc gets only a DC path
vcop cop 0 dc {vcm} ac 1
vcon con 0 dc {vcm} ac -1
rcmc cmc vbcm 1g
xcmfb vdda 0 cop con cmc vref vbcm 0 vdda 0 menca_cmfb

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_group0 = abs(imag(i(vb0)))/omega
let c_group1 = abs(imag(i(vb1)))/omega
let c_group2 = abs(imag(i(vb2)))/omega
let c_group3 = abs(imag(i(vb3)))/omega
let c_feedback = abs(imag(i(vc2)))/omega
let c_top = abs(imag(i(vtop)))/omega
let c_adc = abs(imag(i(vadc)))/omega
let c_rst_output = abs(imag(i(vrsto)))/omega
let c_rst_input = abs(imag(i(vrstv)))/omega
let c_tg_open = abs(imag(i(vtgo)))/omega
let c_tg_closed = abs(imag(i(vtgc)))/omega
let c_cmfb = abs(imag(i(vcop)))/omega
print c_group0 c_group1 c_group2 c_group3 c_feedback c_top c_adc c_rst_output c_rst_input
print c_tg_open c_tg_closed c_cmfb
.endc
.end
