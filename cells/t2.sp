* t2: second biquad, (s^2 + 1.801726) / (s^2 + 0.137258 s + 1.029517), DC gain 6/7
* (Q 7.39: the sensitive section). Same form as t1: a fully differential
* Tow-Thomas pair with a feed-forward notch, the loop's inversion a crossed pair.
* Sizes from scripts/synth.py (Rseg 636.4 kohm, Cu = 73.559 pF):
*   A (output outp/outn):  s ca V1 = -(Gq V1 - Gfb V2 + s cf Vin)
*   B (internal v2p/v2n):  s cb V2 = -(G12 V1 + G2 Vin)
* segments q 24, fb 3, n12 6, n2 7 (DC gain n12/n2 = 6/7, 3/2 of equal
* peaks, to make up T1's); ca 22.330 pF, cb 13.076 pF, cf 10.937 pF; a MIM of
* n*75 fF/6 across each rcell.
.subckt t2 inp inn outp outn vc vcm iba ibb vdda vssa
* ---- integrator A: the section output
xota_a a_xn a_xp outp outn vcm iba vdda vssa ota
xca_p outp a_xp sky130_fd_pr__cap_mim_m3_1 w=105.51 l=105.51 $ ca = 0.3036 Cu = 22.330 pF
xca_n outn a_xn sky130_fd_pr__cap_mim_m3_1 w=105.51 l=105.51
xcf_p inp a_xp sky130_fd_pr__cap_mim_m3_1 w=73.80 l=73.80 $ cf = 10.937 pF
xcf_n inn a_xn sky130_fd_pr__cap_mim_m3_1 w=73.80 l=73.80
* Rq, 24 segments from outp into a_xp: the light damping of Q 7.39 (a1 = Gq/ca)
xq1 outp outn q1p q1n vc vssa rseg
xq2 q1p q1n q2p q2n vc vssa rseg
xq3 q2p q2n q3p q3n vc vssa rseg
xq4 q3p q3n q4p q4n vc vssa rseg
xq5 q4p q4n q5p q5n vc vssa rseg
xq6 q5p q5n q6p q6n vc vssa rseg
xq7 q6p q6n q7p q7n vc vssa rseg
xq8 q7p q7n q8p q8n vc vssa rseg
xq9 q8p q8n q9p q9n vc vssa rseg
xq10 q9p q9n q10p q10n vc vssa rseg
xq11 q10p q10n q11p q11n vc vssa rseg
xq12 q11p q11n q12p q12n vc vssa rseg
xq13 q12p q12n q13p q13n vc vssa rseg
xq14 q13p q13n q14p q14n vc vssa rseg
xq15 q14p q14n q15p q15n vc vssa rseg
xq16 q15p q15n q16p q16n vc vssa rseg
xq17 q16p q16n q17p q17n vc vssa rseg
xq18 q17p q17n q18p q18n vc vssa rseg
xq19 q18p q18n q19p q19n vc vssa rseg
xq20 q19p q19n q20p q20n vc vssa rseg
xq21 q20p q20n q21p q21n vc vssa rseg
xq22 q21p q21n q22p q22n vc vssa rseg
xq23 q22p q22n q23p q23n vc vssa rseg
xq24 q23p q23n a_xp a_xn vc vssa rseg
xkq_p outp a_xp sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ 24 x 75 fF / 6 = 300 fF
xkq_n outn a_xn sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
* Rfb, 3 segments from v2, crossed (v2n into a_xp)
xf1 v2n v2p f1p f1n vc vssa rseg
xf2 f1p f1n f2p f2n vc vssa rseg
xf3 f2p f2n a_xp a_xn vc vssa rseg
xkf_p v2n a_xp sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18 $ 37.5 fF
xkf_n v2p a_xn sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
* ---- integrator B: the internal node, 0.89 of the output's peak
xota_b b_xn b_xp v2p v2n vcm ibb vdda vssa ota
xcb_p v2p b_xp sky130_fd_pr__cap_mim_m3_1 w=80.71 l=80.71 $ cb = 0.1778 Cu = 13.076 pF
xcb_n v2n b_xn sky130_fd_pr__cap_mim_m3_1 w=80.71 l=80.71
* R12, 6 segments from the output into b_xp
xa1 outp outn a1p a1n vc vssa rseg
xa2 a1p a1n a2p a2n vc vssa rseg
xa3 a2p a2n a3p a3n vc vssa rseg
xa4 a3p a3n a4p a4n vc vssa rseg
xa5 a4p a4n a5p a5n vc vssa rseg
xa6 a5p a5n b_xp b_xn vc vssa rseg
xka_p outp b_xp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
xka_n outn b_xn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* R2, 7 segments from the input into b_xp: the notch's constant term
xi1 inp inn i1p i1n vc vssa rseg
xi2 i1p i1n i2p i2n vc vssa rseg
xi3 i2p i2n i3p i3n vc vssa rseg
xi4 i3p i3n i4p i4n vc vssa rseg
xi5 i4p i4n i5p i5n vc vssa rseg
xi6 i5p i5n i6p i6n vc vssa rseg
xi7 i6p i6n b_xp b_xn vc vssa rseg
xki_p inp b_xp sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46 $ 87.5 fF
xki_n inn b_xn sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46
* ---- estimated wire loads
cw_axp a_xp vssa 40f $ virtual ground: about 200 um of met1/met2 (the 24-segment Rq is long)
cw_axn a_xn vssa 40f
cw_bxp b_xp vssa 30f
cw_bxn b_xn vssa 30f
cw_op outp vssa 60f $ output: 300 um to T3 and this section's rcells
cw_on outn vssa 60f
cw_v2p v2p vssa 40f
cw_v2n v2n vssa 40f
.ends t2
