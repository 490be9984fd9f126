`include "disciplines.vams"
`include "constants.vams"

module mirdo(VIN, VOUT, VSS, TRIM_F0, TRIM_F1, TRIM_F2, TRIM_F3, TRIM_F4,
             TRIM_VB0, TRIM_VB1, TRIM_VB2);
    inout VIN, VOUT, VSS;
    input TRIM_F0, TRIM_F1, TRIM_F2, TRIM_F3, TRIM_F4, TRIM_VB0, TRIM_VB1, TRIM_VB2;
    electrical VIN, VOUT, VSS, TRIM_F0, TRIM_F1, TRIM_F2, TRIM_F3, TRIM_F4,
        TRIM_VB0, TRIM_VB1, TRIM_VB2;

    // defaults are the tt fit

    // pnp emitter voltage, polynomial in (T - 27 C), at code_fit and Vb code 0
    (*type="instance"*) parameter real vbe_27 = 0.691323 from (0:1.5);
    (*type="instance"*) parameter real vbe_tc = -1.9068e-3;
    (*type="instance"*) parameter real vbe_tc2 = -9.595e-7;
    (*type="instance"*) parameter real vbe_code = -2.739e-5;

    // pair gate-source difference at balance
    (*type="instance"*) parameter real dvgs_27 = 0.169799 from (0:1);
    (*type="instance"*) parameter real dvgs_tc = 3.5247e-4;
    (*type="instance"*) parameter real dvgs_tc2 = -4.453e-7;

    // feedback ratio against the F code
    (*type="instance"*) parameter real f0 = 5.39041 from (1:20);
    (*type="instance"*) parameter real f_step = 0.0277455;
    (*type="instance"*) parameter real code_fit = -1;

    // bias current against the Vb code, a + b/(1 + vb_step k) normalised to 1 at k = 0
    (*type="instance"*) parameter real bias_a = -0.0625 from (-1:1);
    (*type="instance"*) parameter real vb_step = 0.065 from [0:0.2];
    (*type="instance"*) parameter real vbe_bias = 0.021246;
    (*type="instance"*) parameter real dvgs_bias = 0.059506;

    // amplifier gain into the pass gate, and the gate's move with load
    (*type="instance"*) parameter real gain = 220.5 from (1:inf);
    (*type="instance"*) parameter real r_gate = 2256 from [0:inf);

    // line transfer, with the reference's rise at low input and its fall
    // where the bias generator runs short of input
    (*type="instance"*) parameter real line = 1.438e-3;
    (*type="instance"*) parameter real vin_ref = 3.3;
    (*type="instance"*) parameter real headroom = 6.828e-3;
    (*type="instance"*) parameter real vin_head = 1.65;
    (*type="instance"*) parameter real head_scale = 0.1865 from (0:inf);
    (*type="instance"*) parameter real collapse = 22.37 from [0:inf);
    (*type="instance"*) parameter real vin_collapse = 1.5965;
    (*type="instance"*) parameter real collapse_width = 0.02645 from (0:inf);

    // dropout: the pass device's effective resistance, and the width of the
    // join, which grows with the load as the loop loses gain
    (*type="instance"*) parameter real r_pass = 104.4 from (0:inf);
    (*type="instance"*) parameter real v_knee = 1e-4 from (0:inf);
    (*type="instance"*) parameter real knee_load = 1.813 from [0:inf);

    // input current
    (*type="instance"*) parameter real iq_27 = 2.772e-6 from [0:inf);
    (*type="instance"*) parameter real iq_tc = -1.59e-3;
    (*type="instance"*) parameter real iq_line = 4.97e-9;

    // trim pins
    (*type="instance"*) parameter real pin_threshold = 0.8;
    (*type="instance"*) parameter real pin_width = 0.02 from (0:inf);

    branch (VOUT, VSS) out;
    branch (VIN, VSS) supply;

    real dt, code_f, code_vb, bias, vbe, dvgs, f, rise, shortfall, vreg, iload, vdrop, diff, knee;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 0.5 * (1 + tanh((v - threshold) / width));
        end
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - 27;

        // two's complement codes, sign bits TRIM_F4 and TRIM_VB2
        code_f = level(V(TRIM_F0, VSS), pin_threshold, pin_width)
            + 2 * level(V(TRIM_F1, VSS), pin_threshold, pin_width)
            + 4 * level(V(TRIM_F2, VSS), pin_threshold, pin_width)
            + 8 * level(V(TRIM_F3, VSS), pin_threshold, pin_width)
            - 16 * level(V(TRIM_F4, VSS), pin_threshold, pin_width);
        code_vb = level(V(TRIM_VB0, VSS), pin_threshold, pin_width)
            + 2 * level(V(TRIM_VB1, VSS), pin_threshold, pin_width)
            - 4 * level(V(TRIM_VB2, VSS), pin_threshold, pin_width);

        // bias current relative to code 0
        bias = bias_a + (1 - bias_a) / (1 + vb_step * code_vb);

        vbe = vbe_27 + dt * (vbe_tc + dt * vbe_tc2) + vbe_code * (code_f - code_fit)
            + vbe_bias * ($temperature / (`P_CELSIUS0 + 27)) * ln(bias);
        dvgs = dvgs_27 + dt * (dvgs_tc + dt * dvgs_tc2) + dvgs_bias * ln(bias);
        f = f0 + f_step * code_f;

        // reference's rise as the input nears the output, none at vin_ref,
        // and its fall with the square of the input's shortfall below
        // vin_collapse, rounded as softplus and written so that it cannot
        // overflow
        rise = headroom * (exp((vin_head - V(supply)) / head_scale)
            - exp((vin_head - vin_ref) / head_scale));
        shortfall = max(vin_collapse - V(supply), 0)
            + collapse_width * ln(1 + exp(-abs(vin_collapse - V(supply)) / collapse_width));

        // VOUT = VBE + F dVGS; the amplifier's finite gain turns the gate's
        // move with load into an input error. I(out) is the load current with
        // its sign reversed.
        vreg = vbe + f * (dvgs + r_gate * I(out) / gain) + line * (V(supply) - vin_ref)
            + rise - collapse * shortfall * shortfall;

        // Regulation against the pass device's drop, joined smoothly. The join
        // widens with the load, because the loop loses gain as the pass device
        // leaves saturation; a sinking output keeps the no-load width.
        iload = -I(out);
        vdrop = V(supply) - r_pass * iload;
        diff = vreg - vdrop;
        knee = v_knee * v_knee + knee_load * max(iload, 0);
        V(out) <+ 0.5 * (vreg + vdrop - sqrt(diff * diff + knee));

        I(supply) <+ iq_27 * (1 + iq_tc * dt) + iq_line * (V(supply) - vin_ref) - I(out);
    end
endmodule
