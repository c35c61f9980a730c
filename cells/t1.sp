* t1: first biquad, (s^2 + 3.751549) / (s^2 + 0.555154 s + 0.628270), DC gain 1/2,
* a fully differential Tow-Thomas pair with a feed-forward notch (two OTAs; the
* loop's inversion is a crossed pair of wires). Sizes come from scripts/synth.py
* (Rseg 636.4 kohm at the calibrated vc, unit capacitance Cu = 73.559 pF):
*   A (output outp/outn):  s ca V1 = -(Gq V1 - Gfb V2 + s cf Vin)
*   B (internal v2p/v2n):  s cb V2 = -(G12 V1 + G2 Vin)
* segments q 6, fb 3, n12 6, n2 12 (DC gain n12/n2 = 1/2); ca 22.084 pF,
* cb 21.666 pF, cf 1.849 pF (the zero exact for the rounded DC gain).
* The section runs at 2/3 of the gain that gives equal peaks (its output
* peaks at 0.66 of the filter's), and T2 makes it up: T1's output drives
* T2's input rcells, whose third harmonic T2's pole raises near 3 kHz; at
* equal peaks THD at ff_cold was -48.6 dB, at this gain -52.6 dB (scratch
* copies of the thd deck at code 21, schematic). A cap_mim_m3_1 of n*75 fF/6 across each n-segment
* rcell cancels the typical part of its distributed excess phase (synth.py).
* MIM: C = 2 fF/um^2 (w+0.15)(l+0.15), so a side of sqrt(C/2f) - 0.15 um.
* Virtual grounds: a_xp (OTA inn, feeds outp through ca), a_xn (OTA inp).
.subckt t1 inp inn outp outn vc vcm iba ibb vdda vssa
* ---- integrator A: the section output
xota_a a_xn a_xp outp outn vcm iba vdda vssa ota
xca_p outp a_xp sky130_fd_pr__cap_mim_m3_1 w=104.93 l=104.93 $ ca = 0.3002 Cu = 22.084 pF
xca_n outn a_xn sky130_fd_pr__cap_mim_m3_1 w=104.93 l=104.93
xcf_p inp a_xp sky130_fd_pr__cap_mim_m3_1 w=30.26 l=30.26 $ cf = 1.849 pF: the notch's s^2 term
xcf_n inn a_xn sky130_fd_pr__cap_mim_m3_1 w=30.26 l=30.26
* Rq, 6 segments from outp into a_xp: damping a1 = Gq/ca
xq1 outp outn q1p q1n vc vssa rseg
xq2 q1p q1n q2p q2n vc vssa rseg
xq3 q2p q2n q3p q3n vc vssa rseg
xq4 q3p q3n q4p q4n vc vssa rseg
xq5 q4p q4n q5p q5n vc vssa rseg
xq6 q5p q5n a_xp a_xn vc vssa rseg
xkq_p outp a_xp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 6 x 75 fF / 6 = 75 fF
xkq_n outn a_xn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* Rfb, 3 segments from v2, crossed (v2n into a_xp): the loop's inversion
xf1 v2n v2p f1p f1n vc vssa rseg
xf2 f1p f1n f2p f2n vc vssa rseg
xf3 f2p f2n a_xp a_xn vc vssa rseg
xkf_p v2n a_xp sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18 $ 37.5 fF
xkf_n v2p a_xn sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
* ---- integrator B: the internal node, at 0.56 of the filter output's peak
xota_b b_xn b_xp v2p v2n vcm ibb vdda vssa ota
xcb_p v2p b_xp sky130_fd_pr__cap_mim_m3_1 w=103.93 l=103.93 $ cb = 0.2946 Cu = 21.666 pF
xcb_n v2n b_xn sky130_fd_pr__cap_mim_m3_1 w=103.93 l=103.93
* R12, 6 segments from the output into b_xp
xa1 outp outn a1p a1n vc vssa rseg
xa2 a1p a1n a2p a2n vc vssa rseg
xa3 a2p a2n a3p a3n vc vssa rseg
xa4 a3p a3n a4p a4n vc vssa rseg
xa5 a4p a4n a5p a5n vc vssa rseg
xa6 a5p a5n b_xp b_xn vc vssa rseg
xka_p outp b_xp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
xka_n outn b_xn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
* R2, 12 segments from the input into b_xp: the notch's constant term
xi1 inp inn i1p i1n vc vssa rseg
xi2 i1p i1n i2p i2n vc vssa rseg
xi3 i2p i2n i3p i3n vc vssa rseg
xi4 i3p i3n i4p i4n vc vssa rseg
xi5 i4p i4n i5p i5n vc vssa rseg
xi6 i5p i5n i6p i6n vc vssa rseg
xi7 i6p i6n i7p i7n vc vssa rseg
xi8 i7p i7n i8p i8n vc vssa rseg
xi9 i8p i8n i9p i9n vc vssa rseg
xi10 i9p i9n i10p i10n vc vssa rseg
xi11 i10p i10n i11p i11n vc vssa rseg
xi12 i11p i11n b_xp b_xn vc vssa rseg
xki_p inp b_xp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF
xki_n inn b_xn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* ---- estimated wire loads
cw_axp a_xp vssa 30f $ virtual ground: about 150 um of met1/met2 to four rcells and two MIM plates
cw_axn a_xn vssa 30f
cw_bxp b_xp vssa 30f
cw_bxn b_xn vssa 30f
cw_op outp vssa 60f $ output: 300 um to the next section and to this section's rcells
cw_on outn vssa 60f
cw_v2p v2p vssa 40f $ internal node: 200 um
cw_v2n v2n vssa 40f
.ends t1
