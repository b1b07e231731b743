// motbiq filter model

`include "constants.vams"
`include "disciplines.vams"

module motbiq(inp, outp);
    inout inp, outp;
    electrical inp, outp;

    // Integrator nodes, capacitor plates behind the leads, lagged x voltages
    electrical n1, n2, c1, c2, l1, l2, l3, lx3;

    // Pins
    parameter integer fsel = 2 from [0:7];
    parameter integer qsel = 2 from [0:7];
    parameter integer trim = 24 from [0:63];

    // Bias: 0 for the PTAT law, 1 for a constant current
    parameter integer bias = 0 from [0:1];
    parameter real ln_n = 2.0794415;          // ln 8 of the 1:8 pair
    parameter real r_ptat = 6.19e3 from (0:inf);
    parameter real tc1 = 0.0;                 // R's temperature coefficients about tnom
    parameter real tc2 = 0.0;
    parameter real tnom = 27.0;
    parameter real k_mirror = 1.0 from (0:inf);   // IB over I_PTAT at code 24
    parameter real ib_const = 8.7e-6 from (0:inf);

    // Conveyors: x-port resistance over VT/(2 IB), z over x gain, excess lag
    parameter real rx_k1 = 1.0 from (0:inf);
    parameter real rx_k2 = 1.0 from (0:inf);
    parameter real rx_k3 = 1.0 from (0:inf);
    parameter real alpha1 = 1.0;
    parameter real alpha2 = 1.0;
    parameter real alpha3 = 1.0;
    parameter real rx_tc1 = 0.0;              // temperature coefficients of rx_k about tnom
    parameter real rx_tc2 = 0.0;
    parameter real tau1 = 0.0 from [0:inf);
    parameter real tau2 = 0.0 from [0:inf);
    parameter real tau3 = 0.0 from [0:inf);
    parameter real taux3 = 0.0 from [0:inf);   // lag of x3's own current

    // Capacitors with their rppd leads, node loads
    parameter real cap1 = 10e-12 from (0:inf);
    parameter real cap2 = 10e-12 from (0:inf);
    parameter real rs1 = 120.0 from [0:inf);
    parameter real rs2 = 120.0 from [0:inf);
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;
    parameter real cp1 = 0.0;
    parameter real cp2 = 0.0;
    parameter real rin = 5.7e3 from (0:inf);

    real vt, dt, r_t, rx_t, m, ib, ib3, q, w, w1, w2, w3, iin, ix1, ix2, ix3, iz3;

    analog begin
        // Bias law, IB = m(t) VT ln N / R(T)
        vt = $vt;
        dt = $temperature - (tnom + `P_CELSIUS0);
        r_t = r_ptat * (1.0 + tc1 * dt + tc2 * dt * dt);
        m = (86.0 + trim) / 110.0;
        if (bias == 0)
            ib = m * k_mirror * vt * ln_n / r_t;
        else
            ib = m * ib_const;

        // Q setting and input weights
        q = (qsel == 0) ? 1.0 : qsel;
        ib3 = ib / q;
        w = (q == 1.0) ? 1.0 : 2.0;
        case (fsel)
            0: begin w1 = 0.0; w2 = w;   w3 = 0.0; end
            1: begin w1 = 1.0; w2 = w;   w3 = 1.0; end
            2: begin w1 = 1.0; w2 = 0.0; w3 = 0.0; end
            3: begin w1 = 1.0; w2 = 0.0; w3 = 1.0; end
            4: begin w1 = 2.0; w2 = 0.0; w3 = 1.0; end
            default: begin w1 = 0.0; w2 = 0.0; w3 = 0.0; end
        endcase

        // Input diode and splitter copies
        I(inp) <+ V(inp) / rin;
        iin = V(inp) / rin;

        // Capacitors behind their leads, which scale with R
        I(n1, c1) <+ V(n1, c1) / (rs1 * r_t / r_ptat);
        I(c1) <+ cap1 * ddt(V(c1));
        I(n2, c2) <+ V(n2, c2) / (rs2 * r_t / r_ptat);
        I(c2) <+ cap2 * ddt(V(c2));

        // Node loads of the conveyors' y and z ports
        I(n1) <+ g1 * V(n1) + cp1 * ddt(V(n1));
        I(n2) <+ g2 * V(n2) + cp2 * ddt(V(n2));

        // Excess phase of each conveyor as a first-order lag
        I(l1) <+ V(l1) - V(n2) + tau1 * ddt(V(l1));
        I(l2) <+ V(l2) - V(n1) + tau2 * ddt(V(l2));
        I(l3) <+ V(l3) - V(n1) + tau3 * ddt(V(l3));
        I(lx3) <+ V(lx3) - V(n1) + taux3 * ddt(V(lx3));

        // Class-AB x ports, ix = 2 IB sinh(v/(rx_k VT)), so Rx = rx_k VT/(2 IB) at rest
        rx_t = vt * (1.0 + rx_tc1 * dt + rx_tc2 * dt * dt);
        ix1 = 2.0 * ib * sinh(V(l1) / (rx_k1 * rx_t));
        ix2 = 2.0 * ib * sinh(V(l2) / (rx_k2 * rx_t));
        ix3 = 2.0 * ib3 * sinh(V(lx3) / (rx_k3 * rx_t));
        iz3 = 2.0 * ib3 * sinh(V(l3) / (rx_k3 * rx_t));

        // CCCII1 (y at C2, z- into C1), CCCII2 (y at C1, z+ into C2)
        I(n1) <+ alpha1 * ix1 - w1 * iin;
        I(n2) <+ -alpha2 * ix2 + w2 * iin;

        // CCCII3: x on C1 takes the damping, z copies it to the output
        I(n1) <+ ix3;
        I(outp) <+ -(w3 * iin - alpha3 * iz3);
    end
endmodule
