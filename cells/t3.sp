* t3: the real pole, k3 / (s + 0.462118) with k3 = 1.077561: one lossy
* fully differential integrator. Sizes from scripts/synth.py:
*   s c V = -(Gq V + Gin Vin),  Gin/Gq = nq/nin = 7/3 = k3/0.462118 (0.0077% high)
* c = Gq/0.462118 = 0.3091 Cu = 22.740 pF; a MIM of n*75 fF/6 across each rcell.
.subckt t3 inp inn outp outn vc vcm ib vdda vssa
xota c_xn c_xp outp outn vcm ib vdda vssa ota
xc_p outp c_xp sky130_fd_pr__cap_mim_m3_1 w=106.48 l=106.48 $ 22.740 pF
xc_n outn c_xn sky130_fd_pr__cap_mim_m3_1 w=106.48 l=106.48
* Rq, 7 segments from outp into c_xp
xq1 outp outn q1p q1n vc vssa rseg
xq2 q1p q1n q2p q2n vc vssa rseg
xq3 q2p q2n q3p q3n vc vssa rseg
xq4 q3p q3n q4p q4n vc vssa rseg
xq5 q4p q4n q5p q5n vc vssa rseg
xq6 q5p q5n q6p q6n vc vssa rseg
xq7 q6p q6n c_xp c_xn vc vssa rseg
xkq_p outp c_xp sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46 $ 7 x 75 fF / 6 = 87.5 fF
xkq_n outn c_xn sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46
* Rin, 3 segments from the input
xi1 inp inn i1p i1n vc vssa rseg
xi2 i1p i1n i2p i2n vc vssa rseg
xi3 i2p i2n c_xp c_xn vc vssa rseg
xki_p inp c_xp sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18 $ 37.5 fF
xki_n inn c_xn sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
* ---- estimated wire loads
cw_xp c_xp vssa 30f $ virtual ground: about 150 um of met1/met2
cw_xn c_xn vssa 30f
cw_op outp vssa 80f $ output: 400 um to the block's output pins
cw_on outn vssa 80f
.ends t3
