* menca_core: OTA, CMFB, switches and capacitor array with estimated wire loads

.subckt menca_core vdda vssa inp inn outp outn vcm vbt vbn vbp vbcm vrefn vrefp
+ phi1 phi1a phi2 cm_pre sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3
xota vdda vssa top_p top_m outp outn cmc vbt vbn vbp ncas_p ncas_n pcas_p pcas_n sinkp sinkn foldp foldn
+ menca_ota
xboostn_p vdda vssa sinkp vrefn ncas_p vbp menca_boostn
xboostn_n vdda vssa sinkn vrefn ncas_n vbp menca_boostn
xboostp_p vdda vssa foldp vrefp pcas_p vbt menca_boostp
xboostp_n vdda vssa foldn vrefp pcas_n vbt menca_boostp
xnetwork vdda vssa vdda inp inn outp outn top_m top_p cmc vcm vbcm
+ phi1 phi1a phi2 cm_pre sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3 menca_network
.ends menca_core

* everything around the OTA; the stab and noise benches break the loop at its outputs here. vdds
* feeds the switch cells alone, so that those benches can hold a closed switch's gate where its
* bootstrap puts it; menca_core ties it to vdda
.subckt menca_network vdda vssa vdds inp inn outp outn top_m top_p cmc vcm vbcm
+ phi1 phi1a phi2 cm_pre sin0 sin1 sin2 sin3 sri0 sri1 sri2 sri3
xcmfb vdda vssa outp outn cmc vcm vbcm phi1 phi2 cm_pre menca_cmfb

* precharge: cm_pre holds both outputs at vcm while the OTA wakes against them. A plain gate here
* (17 kOhm at slow_cold) let the OTA pull them 25 mV off, so these are switch cells like the rest
xpre_p vcm outp cm_pre vdds vssa menca_tg
xpre_n vcm outn cm_pre vdds vssa menca_tg

* array: the m side sits on the inverting input, takes inn and returns C2 from outp
xarray top_m top_p bm0 bm1 bm2 bm3 bp0 bp1 bp2 bp3 c2m c2p vssa menca_caparray

* input switches
xsin_m0 inn bm0 sin0 vdds vssa menca_tg
xsin_m1 inn bm1 sin1 vdds vssa menca_tg
xsin_m2 inn bm2 sin2 vdds vssa menca_tg
xsin_m3 inn bm3 sin3 vdds vssa menca_tg
xsin_p0 inp bp0 sin0 vdds vssa menca_tg
xsin_p1 inp bp1 sin1 vdds vssa menca_tg
xsin_p2 inp bp2 sin2 vdds vssa menca_tg
xsin_p3 inp bp3 sin3 vdds vssa menca_tg

* reference switches; a group left out by the code stays here in both phases
xsri_m0 vcm bm0 sri0 vdds vssa menca_tg
xsri_m1 vcm bm1 sri1 vdds vssa menca_tg
xsri_m2 vcm bm2 sri2 vdds vssa menca_tg
xsri_m3 vcm bm3 sri3 vdds vssa menca_tg
xsri_p0 vcm bp0 sri0 vdds vssa menca_tg
xsri_p1 vcm bp1 sri1 vdds vssa menca_tg
xsri_p2 vcm bp2 sri2 vdds vssa menca_tg
xsri_p3 vcm bp3 sri3 vdds vssa menca_tg

* CDS reset: each OTA input to its own output, so C1 and C2 store the offset
xrst_m outp top_m phi1a vdds vssa menca_tg
xrst_p outn top_p phi1a vdds vssa menca_tg

* C2 free plate: vcm in reset, the output in amplification
xc2r_m vcm c2m phi1 vdds vssa menca_tg
xc2r_p vcm c2p phi1 vdds vssa menca_tg
xc2f_m outp c2m phi2 vdds vssa menca_tg
xc2f_p outn c2p phi2 vdds vssa menca_tg

* estimated wire loads, until the drawn core replaces them
* virtual ground: nine top plates, the OTA gate and two switch ends
cw_top_m top_m vssa 30f
cw_top_p top_p vssa 30f
* output: C2, CMFB and switch wiring up to the pins
cw_outp outp vssa 40f
cw_outn outn vssa 40f
* bottom plates: Metal5 to substrate, about 2 fF a unit, and the switch wiring
cw_bm0 bm0 vssa 7f
cw_bm1 bm1 vssa 7f
cw_bm2 bm2 vssa 9f
cw_bm3 bm3 vssa 13f
cw_bp0 bp0 vssa 7f
cw_bp1 bp1 vssa 7f
cw_bp2 bp2 vssa 9f
cw_bp3 bp3 vssa 13f
cw_c2m c2m vssa 7f
cw_c2p c2p vssa 7f
cw_cmc cmc vssa 10f
cw_vcm vcm vssa 50f
* output to virtual ground: the 1 fF budget, split over the own side and the crossing
cx_own_m outp top_m 0.5f
cx_own_p outn top_p 0.5f
cx_cross_m outn top_m 0.2f
cx_cross_p outp top_p 0.2f
.ends menca_network
