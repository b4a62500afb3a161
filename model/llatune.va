// llatune: Verilog-A model of the 10-bit tuning DAC (ladder, buffer, trim DAC, comparator).
//
// Ports as the analog top (cells/llatune.spice). Continuous time only: no events. Every digital
// pin (LD9..LD0, TRIM5..TRIM0, CAL, NULLEN, ARST, CMPCLK) is read as a level: above VDD/2 is 1.
// Defaults are the typical corner's nominal block runs (`make model CORNER=tt`, run on
// 2026-12-25 on the drawn core's merged extraction); a run of the model passes its own corner's
// values as model parameters (build/model/<corner>/params).
//
// Ladder: the R-2R network as drawn. n0..n9 are the ladder's nodes (n9 is VLAD, the buffer's
// input); leg k runs from n_k through rl_k to b_k, and b_k goes to VREFH through ronh_k when
// LD_k = 1, else to VREFL through ronl_k. The series resistors rs_k join n_(k-1) to n_k; n0 ends
// in rt and an always-on switch ront to VREFL. The references are the pins: the bench's 5 Ohm
// sources sit outside, so the code-dependent reference current moves the ladder's ends as in
// the transistors (design review R4). Each resistor has its thermal noise.
//
// Buffer (non-inverting, gain 1 + r1/r2 through the divider SENSE-FB-VSS, SENSE joined to OUT
// outside):
//   vd   = V(VLAD) - V(FB) - vos(T) - ecm(V(VLAD))  (closed loop, CAL = 0)
//   vd   = -vos(T) - whalf                        (CAL = 1: both inputs on the ladder's tap, the
//                                                 half-step unit pulling OUT down)
//   vos(T) = vos0 + sum_b wt_b * TRIM_b          (offset at the input, V(VLAD) - V(FB) at balance
//                                                 with VLAD = vcm0)
//   ecm(v) = cm1 u + cm2 u^2 + .. + cm5 u^5, u = (v - vcm0) / vcms: the offset's change with the
//          input level (the pair's common-mode rejection, steep near 0.15 V at ff)
//   x    = a0 * (vd + en)  low-passed by one pole: fp with Mz biased, fp_cal with Mz off (NULLEN
//          = 0); brought back to 0 within tarst while ARST = 1 (the reset servoes OUT to VREFH)
//   vo   = vc + x;  vc = vmid (closed loop: the unloaded output at which vos was taken) or
//          V(VREFH) (1 + rout / (r1 + r2)) (CAL: the level that puts OUT, loaded by the divider,
//          at the comparator's threshold)
//   OUT  = vo through rout, clamped smoothly (gclamp) at vlo and VDD - vhi
//   en   = input noise: white density en_w, 1/f corner fc
// Comparator: tracks sign(V(OUT) - V(VREFH)) while CMPCLK = 1 and holds it while CMPCLK = 0;
//   CMPOUT = VDD * that.

`include "constants.vams"
`include "disciplines.vams"

module llatune(VDD, VSS, VREFH, VREFL, OUT, SENSE,
               LD9, LD8, LD7, LD6, LD5, LD4, LD3, LD2, LD1, LD0,
               TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CAL, NULLEN, ARST, CMPCLK, CMPOUT);
    inout VDD, VSS, VREFH, VREFL, OUT, SENSE;
    input LD9, LD8, LD7, LD6, LD5, LD4, LD3, LD2, LD1, LD0;
    input TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CAL, NULLEN, ARST, CMPCLK;
    output CMPOUT;
    electrical VDD, VSS, VREFH, VREFL, OUT, SENSE;
    electrical LD9, LD8, LD7, LD6, LD5, LD4, LD3, LD2, LD1, LD0;
    electrical TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CAL, NULLEN, ARST, CMPCLK, CMPOUT;
    electrical n0, n1, n2, n3, n4, n5, n6, n7, n8, n9, tb;
    electrical b0, b1, b2, b3, b4, b5, b6, b7, b8, b9;
    electrical FB, xa, q, nn;

    // ---- ladder (Ohm): series, legs (resistor only), switches, termination
    parameter real rs1    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs2    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs3    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs4    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs5    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs6    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs7    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs8    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rs9    = 10041.8 from (0:inf);    // Ohm, series resistor n(k-1)-n(k)
    parameter real rl0    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl1    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl2    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl3    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl4    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl5    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl6    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl7    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl8    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rl9    = 20076.7 from (0:inf);    // Ohm, leg k: its resistors
    parameter real rt     = 20076.7 from (0:inf);    // Ohm, termination n0 to the switch
    parameter real ronh0  = 6.8364 from (0:inf);     // Ohm, leg k's switch to VREFH
    parameter real ronh1  = 6.83676 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh2  = 6.83647 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh3  = 6.83683 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh4  = 6.83649 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh5  = 6.83686 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh6  = 6.83648 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh7  = 6.83688 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh8  = 6.83645 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronh9  = 6.83696 from (0:inf);    // Ohm, leg k's switch to VREFH
    parameter real ronl0  = 6.91737 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl1  = 6.91768 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl2  = 6.91754 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl3  = 6.91772 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl4  = 6.91759 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl5  = 6.91773 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl6  = 6.91761 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl7  = 6.91771 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl8  = 6.91766 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ronl9  = 6.91762 from (0:inf);    // Ohm, leg k's switch to VREFL
    parameter real ront   = 6.91774 from (0:inf);    // Ohm, the termination's switch
    parameter real goff   = 1e-12 from [0:inf);      // S, an open switch

    // ---- buffer
    parameter real a0     = 9466.46 from (0:inf);    // V/V, open-loop gain (Mz biased)
    parameter real fp     = 962.187 from (0:inf);    // Hz, dominant pole with Mz biased
    parameter real fp_cal = 40482.5 from (0:inf);    // Hz, open-loop pole with Mz off (trim)
    parameter real tarst  = 1e-9 from (0:inf);       // s, x's return to 0 while ARST = 1
    parameter real rout   = 12939.4 from (0:inf);    // Ohm, open-loop output resistance
    parameter real r1     = 15607.8 from (0:inf);    // Ohm, divider SENSE-FB
    parameter real r2     = 15607.8 from (0:inf);    // Ohm, divider FB-VSS
    parameter real vmid   = 1.13136;                 // V, unloaded output level at which vos is taken
    parameter real vos0   = 0.0082943;               // V, V(VLAD)-V(FB) at trim code 0
    parameter real wt5    = -0.00795668;             // V, trim bit's step of vos
    parameter real wt4    = -0.00397932;             // V, trim bit's step of vos
    parameter real wt3    = -0.00198979;             // V, trim bit's step of vos
    parameter real wt2    = -0.000994932;            // V, trim bit's step of vos
    parameter real wt1    = -0.000497466;            // V, trim bit's step of vos
    parameter real wt0    = -0.000248741;            // V, trim bit's step of vos
    parameter real vcm0   = 0.4;                     // V, input level at which vos is taken
    parameter real vcms   = 0.25 from (0:inf);       // V, the input level's scale in ecm
    parameter real cm1    = -5.21111e-05;            // V, coefficient of u^k in ecm
    parameter real cm2    = 2.13104e-05;             // V, coefficient of u^k in ecm
    parameter real cm3    = -1.29129e-05;            // V, coefficient of u^k in ecm
    parameter real cm4    = 1.46925e-05;             // V, coefficient of u^k in ecm
    parameter real cm5    = -9.10359e-06;            // V, coefficient of u^k in ecm
    parameter real whalf  = 0.000124371 from [0:inf); // V, the half-step unit (CAL = 1)
    parameter real vlo    = 0.05 from [0:inf);       // V, OUT's clamp above VSS
    parameter real vhi    = 0.05 from [0:inf);       // V, OUT's clamp below VDD
    parameter real vsoft  = 0.02 from (0:inf);       // V, width of the clamps' knees
    parameter real gclamp = 1 from (0:inf);          // S, the clamps' slope past the knee
    parameter real en_w   = 1.39918e-08 from [0:inf); // V/rtHz, input noise, white
    parameter real fc     = 9237.38 from [0:inf);    // Hz, its 1/f corner
    // ---- comparator
    parameter real tcmp   = 2e-9 from (0:inf);       // s, tracking time constant
    parameter real vcmp   = 1e-4 from (0:inf);       // V, input that gives 76 % of full swing

    real vdd, vth, vos, vd, u, ecm, x, vc, lo, hi, vo, tau, s, k;
    real l9, l8, l7, l6, l5, l4, l3, l2, l1, l0;
    real t5, t4, t3, t2, t1, t0, cal, nul, ars, clk;

    // a level read from a pin: 0 below VDD/2, 1 above, with a 10 mV wide edge for Newton
    analog function real lvl;
        input v, h;
        real v, h;
        lvl = 0.5 * (1 + tanh((v - h) / 0.01));
    endfunction
    // smooth max(u, 0)
    analog function real sp;
        input u, w;
        real u, w;
        sp = (u / w > 40) ? u : w * ln(1 + exp(u / w));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vth = vdd / 2;
        l9 = lvl(V(LD9, VSS), vth); l8 = lvl(V(LD8, VSS), vth); l7 = lvl(V(LD7, VSS), vth);
        l6 = lvl(V(LD6, VSS), vth); l5 = lvl(V(LD5, VSS), vth); l4 = lvl(V(LD4, VSS), vth);
        l3 = lvl(V(LD3, VSS), vth); l2 = lvl(V(LD2, VSS), vth); l1 = lvl(V(LD1, VSS), vth);
        l0 = lvl(V(LD0, VSS), vth);
        t5 = lvl(V(TRIM5, VSS), vth); t4 = lvl(V(TRIM4, VSS), vth); t3 = lvl(V(TRIM3, VSS), vth);
        t2 = lvl(V(TRIM2, VSS), vth); t1 = lvl(V(TRIM1, VSS), vth); t0 = lvl(V(TRIM0, VSS), vth);
        cal = lvl(V(CAL, VSS), vth); nul = lvl(V(NULLEN, VSS), vth);
        ars = lvl(V(ARST, VSS), vth); clk = lvl(V(CMPCLK, VSS), vth);

        // ---- ladder: series resistors and termination
        I(n0, n1) <+ V(n0, n1) / rs1;  I(n1, n2) <+ V(n1, n2) / rs2;  I(n2, n3) <+ V(n2, n3) / rs3;
        I(n3, n4) <+ V(n3, n4) / rs4;  I(n4, n5) <+ V(n4, n5) / rs5;  I(n5, n6) <+ V(n5, n6) / rs6;
        I(n6, n7) <+ V(n6, n7) / rs7;  I(n7, n8) <+ V(n7, n8) / rs8;  I(n8, n9) <+ V(n8, n9) / rs9;
        I(n0, tb) <+ V(n0, tb) / rt;
        I(tb, VREFL) <+ V(tb, VREFL) / ront;
        I(n0, n1) <+ white_noise(4 * `P_K * $temperature / rs1, "ladder");
        I(n1, n2) <+ white_noise(4 * `P_K * $temperature / rs2, "ladder");
        I(n2, n3) <+ white_noise(4 * `P_K * $temperature / rs3, "ladder");
        I(n3, n4) <+ white_noise(4 * `P_K * $temperature / rs4, "ladder");
        I(n4, n5) <+ white_noise(4 * `P_K * $temperature / rs5, "ladder");
        I(n5, n6) <+ white_noise(4 * `P_K * $temperature / rs6, "ladder");
        I(n6, n7) <+ white_noise(4 * `P_K * $temperature / rs7, "ladder");
        I(n7, n8) <+ white_noise(4 * `P_K * $temperature / rs8, "ladder");
        I(n8, n9) <+ white_noise(4 * `P_K * $temperature / rs9, "ladder");
        I(n0, tb) <+ white_noise(4 * `P_K * $temperature / rt, "ladder");

        // ---- ladder: legs
        I(n0, b0) <+ V(n0, b0) / rl0 + white_noise(4 * `P_K * $temperature / rl0, "ladder");
        I(n1, b1) <+ V(n1, b1) / rl1 + white_noise(4 * `P_K * $temperature / rl1, "ladder");
        I(n2, b2) <+ V(n2, b2) / rl2 + white_noise(4 * `P_K * $temperature / rl2, "ladder");
        I(n3, b3) <+ V(n3, b3) / rl3 + white_noise(4 * `P_K * $temperature / rl3, "ladder");
        I(n4, b4) <+ V(n4, b4) / rl4 + white_noise(4 * `P_K * $temperature / rl4, "ladder");
        I(n5, b5) <+ V(n5, b5) / rl5 + white_noise(4 * `P_K * $temperature / rl5, "ladder");
        I(n6, b6) <+ V(n6, b6) / rl6 + white_noise(4 * `P_K * $temperature / rl6, "ladder");
        I(n7, b7) <+ V(n7, b7) / rl7 + white_noise(4 * `P_K * $temperature / rl7, "ladder");
        I(n8, b8) <+ V(n8, b8) / rl8 + white_noise(4 * `P_K * $temperature / rl8, "ladder");
        I(n9, b9) <+ V(n9, b9) / rl9 + white_noise(4 * `P_K * $temperature / rl9, "ladder");

        // ---- ladder: each leg's two switches
        I(b0, VREFH) <+ V(b0, VREFH) * (l0 / ronh0 + goff);  I(b0, VREFL) <+ V(b0, VREFL) * ((1 - l0) / ronl0 + goff);
        I(b1, VREFH) <+ V(b1, VREFH) * (l1 / ronh1 + goff);  I(b1, VREFL) <+ V(b1, VREFL) * ((1 - l1) / ronl1 + goff);
        I(b2, VREFH) <+ V(b2, VREFH) * (l2 / ronh2 + goff);  I(b2, VREFL) <+ V(b2, VREFL) * ((1 - l2) / ronl2 + goff);
        I(b3, VREFH) <+ V(b3, VREFH) * (l3 / ronh3 + goff);  I(b3, VREFL) <+ V(b3, VREFL) * ((1 - l3) / ronl3 + goff);
        I(b4, VREFH) <+ V(b4, VREFH) * (l4 / ronh4 + goff);  I(b4, VREFL) <+ V(b4, VREFL) * ((1 - l4) / ronl4 + goff);
        I(b5, VREFH) <+ V(b5, VREFH) * (l5 / ronh5 + goff);  I(b5, VREFL) <+ V(b5, VREFL) * ((1 - l5) / ronl5 + goff);
        I(b6, VREFH) <+ V(b6, VREFH) * (l6 / ronh6 + goff);  I(b6, VREFL) <+ V(b6, VREFL) * ((1 - l6) / ronl6 + goff);
        I(b7, VREFH) <+ V(b7, VREFH) * (l7 / ronh7 + goff);  I(b7, VREFL) <+ V(b7, VREFL) * ((1 - l7) / ronl7 + goff);
        I(b8, VREFH) <+ V(b8, VREFH) * (l8 / ronh8 + goff);  I(b8, VREFL) <+ V(b8, VREFL) * ((1 - l8) / ronl8 + goff);
        I(b9, VREFH) <+ V(b9, VREFH) * (l9 / ronh9 + goff);  I(b9, VREFL) <+ V(b9, VREFL) * ((1 - l9) / ronl9 + goff);

        // ---- divider
        I(SENSE, FB) <+ V(SENSE, FB) / r1 + white_noise(4 * `P_K * $temperature / r1, "divider");
        I(FB, VSS)   <+ V(FB, VSS) / r2 + white_noise(4 * `P_K * $temperature / r2, "divider");

        // ---- buffer's input noise, a voltage on node nn
        I(nn, VSS) <+ V(nn, VSS);
        I(nn, VSS) <+ white_noise(en_w * en_w, "buffer") + flicker_noise(en_w * en_w * fc, 1, "buffer");

        // ---- buffer
        vos = vos0 + wt5 * t5 + wt4 * t4 + wt3 * t3 + wt2 * t2 + wt1 * t1 + wt0 * t0;
        u   = (V(n9, VSS) - vcm0) / vcms;
        ecm = u * (cm1 + u * (cm2 + u * (cm3 + u * (cm4 + u * cm5))));
        vd  = (1 - cal) * (V(n9, FB) - vos - ecm) + cal * (-vos - whalf);
        x   = (1 - ars) * a0 * (vd + V(nn, VSS));
        tau = (nul / fp + (1 - nul) / fp_cal) / (2 * `M_PI);
        // ARST returns x to 0 within a nanosecond: the transistors' reset starts each trial at the trip
        tau = (1 - ars) * tau + ars * tarst;
        I(xa, VSS) <+ V(xa, VSS) - x + tau * ddt(V(xa, VSS));
        vc  = (1 - cal) * vmid + cal * V(VREFH, VSS) * (1 + rout / (r1 + r2));
        vo  = vc + V(xa, VSS);
        I(OUT, VSS) <+ (V(OUT, VSS) - vo) / rout;
        // the output stage's swing: OUT clamped smoothly at vlo and VDD - vhi
        lo  = vlo;
        hi  = vdd - vhi;
        I(OUT, VSS) <+ gclamp * (sp(V(OUT, VSS) - hi, vsoft) - sp(lo - V(OUT, VSS), vsoft));

        // ---- comparator: track while CMPCLK = 1, hold while 0
        s = tanh(V(OUT, VREFH) / vcmp);
        k = clk / tcmp + 1e-3 * (1 - clk);
        I(q, VSS) <+ ddt(V(q, VSS)) + k * (V(q, VSS) - 0.5 * (1 + s));
        V(CMPOUT, VSS) <+ vdd * V(q, VSS);
    end
endmodule
