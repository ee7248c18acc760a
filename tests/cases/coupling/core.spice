* a made-up extracted core: each output's own coupling split over several capacitors
.subckt menca_core outp outn top_m top_p vssa
X0 top_m outp vssa sg13_lv_nmos w=1u l=0.13u
Cw0 outp top_m 3.0e-16
Cw1 top_m outp 0.2f
Cw2 outn top_p 7e-16
Cw3 outn
+ top_p 0.15f
Cw4 outp top_p 5f
Cw5 outn top_m 9f
Cw6 outp vssa 40f
.ends
.subckt other outp top_m
C0 outp top_m 1p
.ends
