* chan3: bench-only channel: three coupled 40 ohm lines, the victim (2) between two neighbours (1, 3),
* 250 ps, S21 = -5.0 dB at 4 GHz in a 40 ohm system, pad + ESD 200 fF (x cfac) at each end.
*
* Per line, over the whole length (totals):
*   Z(f) = Rdc + Zskin(f) + j w L,   Y(f) = Ydiel(f) + j w C,   L = Z0 Td = 10 nH,  C = Td / Z0 = 6.25 pF
*   Re Zskin(f) ~ Rs sqrt(f / 1 GHz), with the internal inductance that goes with it (skin: R-L cells);
*   Re Ydiel(f) ~ 2 pi f C tand  (dielectric: R-C branches), Rdc = 2 ohm, tand = 0.035, and Rs = 16.4 ohm
*   set so that the victim's S21 with both neighbours terminated is -5.0 dB at 4 GHz: about 3.5 dB of
*   conductor loss, 1.0 dB dielectric, 0.2 dB DC, the rest from the pads and the modes' mismatch.
* Coupling to each neighbour, kL = M / L = 0.10 and kC = Cm / C = 0.06 (C the Maxwell diagonal), the same on
* each line: L and C matrices are tridiagonal with equal diagonals and share their eigenvectors, so the
* three lines split exactly into three uncoupled modes (columns of the orthogonal matrix T):
*   a = (1, 0, -1)/sqrt2:    L,               C
*   b = (1, sqrt2, 1)/2:     L (1 + sqrt2 kL), C (1 - sqrt2 kC)    (slower, 44.7 ohm)
*   c = (1, -sqrt2, 1)/2:    L (1 - sqrt2 kL), C (1 + sqrt2 kC)    (faster, 35.6 ohm)
* v_line = T v_mode, i_mode = T' i_line at each end (controlled sources: bench only). Series loss is the
* same on every line (diagonal in any basis); dielectric loss follows C, so it scales with the mode's C.
* Each mode is 10 sections of [RLGC loss ladder + lossless T line] (rel=10): the delay is taken out of the
* ladder into the T lines, and the loss is spread along the line at 25 ps steps so that the lines stay
* matched (a loss lumped at one end is a 30 ohm series element at 4 GHz); the step puts the first stop
* band of the sectioning at 20 GHz, beyond the 12 GHz up to which the sections track the continuous
* line within 0.05 dB. The internal inductance and the dielectric branches' capacitance at 4 GHz are
* taken off the T lines, so that each mode has its L and C, and 40 ohm and 250 ps hold, at 4 GHz.
* LTRA stalls, TXL and CPL give no valid .ac, hence this form. Check deck: bench/check_chan3.sp.
* In a deck with other fast sources, the breakpoints of the 30 T lines can fall closer together than a
* time step can resolve ('Timestep too small' at a channel node): such decks set .option minbreak=5e-15.
*
* Ports: n1 n2 n3 near end (controller pads), f1 f2 f3 far end (DRAM pads); vssn and vssf the grounds that
* each end's pad and ESD capacitance returns to (the die's VSSQ at the controller). The lines themselves
* are referred to the board's ground (node 0).
.subckt chan3 n1 n2 n3 f1 f2 f3 vssn vssf
.param kl=0.10 kc=0.06
* pad + ESD at each end, 200 fF x cfac (on-die capacitance, spread with the corner)
Cpn1 n1 vssn {200f*cfac}
Cpn2 n2 vssn {200f*cfac}
Cpn3 n3 vssn {200f*cfac}
Cpf1 f1 vssf {200f*cfac}
Cpf2 f2 vssf {200f*cfac}
Cpf3 f3 vssf {200f*cfac}
* near-end modal transformer: 0 V senses of the line currents, line voltages from the mode voltages
Vsn1 n1 tn1 0
Vsn2 n2 tn2 0
Vsn3 n3 tn3 0
Btn1 tn1 0 v = 0.70710678*v(na) + 0.5*v(nb) + 0.5*v(nc)
Btn2 tn2 0 v = 0.70710678*v(nb) - 0.70710678*v(nc)
Btn3 tn3 0 v = -0.70710678*v(na) + 0.5*v(nb) + 0.5*v(nc)
Bna 0 na i = 0.70710678*i(Vsn1) - 0.70710678*i(Vsn3)
Bnb 0 nb i = 0.5*i(Vsn1) + 0.70710678*i(Vsn2) + 0.5*i(Vsn3)
Bnc 0 nc i = 0.5*i(Vsn1) - 0.70710678*i(Vsn2) + 0.5*i(Vsn3)
* the three modes
Xma na fa chan3_mode laml=1 lamc=1
Xmb nb fb chan3_mode laml={1+sqrt(2)*kl} lamc={1-sqrt(2)*kc}
Xmc nc fc chan3_mode laml={1-sqrt(2)*kl} lamc={1+sqrt(2)*kc}
* far-end modal transformer, the same relations
Vsf1 f1 tf1 0
Vsf2 f2 tf2 0
Vsf3 f3 tf3 0
Btf1 tf1 0 v = 0.70710678*v(fa) + 0.5*v(fb) + 0.5*v(fc)
Btf2 tf2 0 v = 0.70710678*v(fb) - 0.70710678*v(fc)
Btf3 tf3 0 v = -0.70710678*v(fa) + 0.5*v(fb) + 0.5*v(fc)
Bfa 0 fa i = 0.70710678*i(Vsf1) - 0.70710678*i(Vsf3)
Bfb 0 fb i = 0.5*i(Vsf1) + 0.70710678*i(Vsf2) + 0.5*i(Vsf3)
Bfc 0 fc i = 0.5*i(Vsf1) - 0.70710678*i(Vsf2) + 0.5*i(Vsf3)
.ends chan3

* One mode of the coupled lines: 10 x chan3_sec. laml, lamc: the mode's L and C over those of one line.
.subckt chan3_mode a b laml=1 lamc=1
.param z0=40 td=250p ns=10 ltot={z0*td} ctot={td/z0}
.param rdc=2 rs=16.4 tand=0.035 f4=4g
* skin cells k = 0..5: corners fk = 62.5 MHz x 4^k, Rk = r0 2^k with r0 = Rs sqrt(62.5 MHz / 1 GHz) / 1.5,
* so that Re Z = sum Rk (f/fk)^2 / (1 + (f/fk)^2) ~ Rs sqrt(f / 1 GHz) from 0.1 to 64 GHz (within 5%)
.param r0={rs*sqrt(62.5e6/1e9)/1.5} f0=62.5meg
.param xs={r0*(1*f4/f0/(1+(f4/f0)**2) + 2*(f4/f0/4)/(1+(f4/f0/4)**2) + 4*(f4/f0/16)/(1+(f4/f0/16)**2)
+ + 8*(f4/f0/64)/(1+(f4/f0/64)**2) + 16*(f4/f0/256)/(1+(f4/f0/256)**2) + 32*(f4/f0/1024)/(1+(f4/f0/1024)**2))}
* dielectric branches j = 0..3: corners gj = 0.5 GHz x 4^j, each cj = 0.96 C tand, so Re Y ~ 2 pi f C tand
.param cj={0.96*lamc*ctot*tand} g0=0.5g
.param dc4={cj*(1/(1+(f4/g0)**2) + 1/(1+(f4/g0/4)**2) + 1/(1+(f4/g0/16)**2) + 1/(1+(f4/g0/64)**2))}
* T lines: the mode's L and C less the internal inductance and the branches' capacitance at 4 GHz
.param lt={laml*ltot - xs/(6.2831853*f4)} ct={lamc*ctot - dc4}
X1 a s1 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X2 s1 s2 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X3 s2 s3 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X4 s3 s4 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X5 s4 s5 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X6 s5 s6 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X7 s6 s7 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X8 s7 s8 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X9 s8 s9 chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
X10 s9 b chan3_sec rdc={rdc/ns} r0={r0/ns} f0={f0} cj={cj/ns} g0={g0} zt={sqrt(lt/ct)} tdt={sqrt(lt*ct)/ns}
.ends chan3_mode

* One section (1/10 of the length): series DC + skin cells, shunt dielectric branches, then the T line.
.subckt chan3_sec a b rdc=0.2 r0=0.3 f0=62.5meg cj=0.02p g0=0.5g zt=40 tdt=25p
Rdc a k0 {rdc}
* skin cell k: R_k || L_k, L_k = R_k / (2 pi f_k): resistive above f_k, inductive below
R0 k0 k1 {r0}
L0 k0 k1 {r0/(6.2831853*f0)}
R1 k1 k2 {2*r0}
L1 k1 k2 {2*r0/(6.2831853*4*f0)}
R2 k2 k3 {4*r0}
L2 k2 k3 {4*r0/(6.2831853*16*f0)}
R3 k3 k4 {8*r0}
L3 k3 k4 {8*r0/(6.2831853*64*f0)}
R4 k4 k5 {16*r0}
L4 k4 k5 {16*r0/(6.2831853*256*f0)}
R5 k5 m {32*r0}
L5 k5 m {32*r0/(6.2831853*1024*f0)}
* dielectric branch j: cj in series with 1 / (2 pi g_j cj): a conductance 2 pi g_j cj above g_j
Cd0 m d0 {cj}
Rd0 d0 0 {1/(6.2831853*g0*cj)}
Cd1 m d1 {cj}
Rd1 d1 0 {1/(6.2831853*4*g0*cj)}
Cd2 m d2 {cj}
Rd2 d2 0 {1/(6.2831853*16*g0*cj)}
Cd3 m d3 {cj}
Rd3 d3 0 {1/(6.2831853*64*g0*cj)}
* the section's L and C as a lossless line
T1 m 0 b 0 z0={zt} td={tdt} rel=10
.ends chan3_sec
