// emelna calibrated amplifier

`include "constants.vams"
`include "disciplines.vams"

module emelna_lna(rfin, rfs, rfout, vdd, vss);
    inout rfin, rfs, rfout, vdd, vss;
    electrical rfin, rfs, rfout, vdd, vss;
    electrical g, b, dm;

    // Every parameter is an instance parameter, because ngspice ignores an
    // unknown name on a .model line but refuses it on an instance line.
    // Defaults are the tt values of one run of the model bench on the schematic,
    // signoff sim signoff/emelna.toml model --corner tt --schematic, at band 0.
    // The exception is ratio, which is the drawn 8 where that run measured 8.002.

    // Calibration
    (* type = "instance" *) parameter real target = 0.150 from (0:inf);
    (* type = "instance" *) parameter real t_target = 300.15 from (0:inf);
    (* type = "instance" *) parameter real r_rep = 1938.0 from (0:inf);
    (* type = "instance" *) parameter real i_base = 28.627e-6 from (0:inf);
    (* type = "instance" *) parameter real i_lsb = 4.0659e-6 from (0:inf);
    (* type = "instance" *) parameter real i_half = 2.1986e-6 from [0:inf);
    (* type = "instance" *) parameter real mirror = 0.97170 from (0:inf);
    (* type = "instance" *) parameter integer code = -1 from [-1:31];

    // Band setting: 0 for 2.4 GHz, 1 for sub-GHz
    (* type = "instance" *) parameter integer band = 0 from [0:1];
    (* type = "instance" *) parameter real r_rep_subghz = 4018.6 from (0:inf);
    (* type = "instance" *) parameter real r_d_subghz = 502.33 from (0:inf);
    (* type = "instance" *) parameter real dac_subghz = 0.49646 from (0:inf);

    // Main device and cascode
    (* type = "instance" *) parameter real ratio = 8 from (0:inf);
    (* type = "instance" *) parameter real n = 2.0044 from [1:inf);
    (* type = "instance" *) parameter real i0 = 678.43e-12 from (0:inf);
    (* type = "instance" *) parameter real c_gd = 95.08e-15 from [0:inf);
    (* type = "instance" *) parameter real n_cascode = 1.6771 from (0:inf);
    (* type = "instance" *) parameter real c_dm = 229.95e-15 from [0:inf);

    // Input loop
    (* type = "instance" *) parameter real r_bias = 11.908e3 from (0:inf);
    (* type = "instance" *) parameter real c_dc = 3.6361e-12 from (0:inf);
    (* type = "instance" *) parameter real c_in = 33.0e-15 from [0:inf);
    (* type = "instance" *) parameter real c_gs = 340.30e-15 from (0:inf);

    // Load
    (* type = "instance" *) parameter real r_d = 242.26 from (0:inf);
    (* type = "instance" *) parameter real c_out = 77.41e-15 from [0:inf);
    (* type = "instance" *) parameter real g_out = 192.18e-6 from [0:inf);

    (* desc = "code after the search", units = "" *) integer code_used;
    (* desc = "replica current", units = "A" *) real i_replica;
    (* desc = "gate bias", units = "V" *) real v_bias;
    (* desc = "main transconductance at the bias", units = "S" *) real gm;
    (* desc = "load resistor of the band setting", units = "Ohm" *) real r_load;
    real u_t, i_target, r_string, scale;

    analog begin
        u_t = $vt;

        // Take the resistors and the DAC scale of the band setting
        if (band == 1) begin
            r_string = r_rep_subghz;
            r_load = r_d_subghz;
            scale = dac_subghz;
        end else begin
            r_string = r_rep;
            r_load = r_d;
            scale = 1;
        end

        // Settle the search on the PTAT target
        i_target = target * $temperature / t_target / r_string;
        if (code < 0) begin
            code_used = floor((i_target / (mirror * scale) - i_base) / i_lsb);
            if (code_used < 0)
                code_used = 0;
            if (code_used > 31)
                code_used = 31;
            i_replica = mirror * scale * (i_base + code_used * i_lsb + i_half);
        end else begin
            code_used = code;
            i_replica = mirror * scale * (i_base + code_used * i_lsb);
        end

        // Bias the gate through the same law
        v_bias = n * u_t * ln(i_replica / i0);
        gm = ratio * i_replica / (n * u_t);
        V(b, vss) <+ v_bias;
        I(b, g) <+ V(b, g) / r_bias;

        // Input loop
        I(rfin, vss) <+ c_in * ddt(V(rfin, vss));
        I(rfin, g) <+ c_dc * ddt(V(rfin, g));
        I(g, rfs) <+ c_gs * ddt(V(g, rfs));

        // Main device
        I(dm, rfs) <+ ratio * i0 * limexp(V(g, rfs) / (n * u_t));
        I(g, dm) <+ c_gd * ddt(V(g, dm));

        // Cascode driven at its source, which sits at 0 V in DC
        I(rfout, dm) <+ ratio * i_replica * limexp(-V(dm, vss) / (n_cascode * u_t));
        I(dm, vss) <+ c_dm * ddt(V(dm, vss));

        // Load, with the cascode's output conductance about its bias
        I(vdd, rfout) <+ V(vdd, rfout) / r_load;
        I(rfout, vss) <+ c_out * ddt(V(rfout, vss));
        I(rfout, vss) <+ g_out * (V(rfout, vdd) + r_load * ratio * i_replica);
    end
endmodule
