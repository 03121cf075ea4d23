// Tone through the electrodes into the channel model, written out for a sine fit.
`timescale 1ns / 1ps

module model_tb;

    localparam real TSTEP = 10e-6;      // s
    localparam real TONE = 100.0;       // Hz
    localparam real AMPLITUDE = 1e-3;   // V, differential
    localparam real RUN = 0.3;          // s
    localparam real RECORD = 0.1;       // s, at the end of the run
    localparam real PI = 3.14159265358979;
    localparam real R_DRY = 1e6;        // Ohm, dry contact as in the noise bench
    localparam real C_DRY = 10e-9;      // F

    logic clk = 1'b0;
    real src_p, src_n, pin_p, pin_n, out_p, out_n;
    real cnet_diff, cnet_cm, cnet_se;
    real t;
    integer samples, file;

    // The electrode and block parameters come from the model bench.
    vilbiofront_model #(
        .TSTEP(TSTEP),
        `include "model_parameters.svh"
    ) dut (
        .clk(clk),
        .bst_en(1'b1),
        .src_p(src_p),
        .src_n(src_n),
        .pin_p(pin_p),
        .pin_n(pin_n),
        .out_p(out_p),
        .out_n(out_n),
        .cnet_diff(cnet_diff),
        .cnet_cm(cnet_cm),
        .cnet_se(cnet_se)
    );

    initial begin
        file = $fopen("model_tone.txt", "w");
        if (file == 0) $fatal(1, "model_tb: cannot write model_tone.txt");
        $fdisplay(file, "time v(src) v(out)");

        // TONE
        samples = $rtoi(RUN / TSTEP + 0.5) + 1;
        for (integer n = 0; n < samples; n++) begin
            t = n * TSTEP;
            src_p = 0.5 * AMPLITUDE * $sin(2.0 * PI * TONE * t);
            src_n = -src_p;
            #(TSTEP * 0.5e9) clk = 1'b1;
            #(TSTEP * 0.5e9) clk = 1'b0;
            if (t >= RUN - RECORD - TSTEP / 2.0)
                $fdisplay(file, "%.9e %.9e %.9e", t, src_p - src_n, out_p - out_n);
        end
        $fclose(file);

        // FIGURES
        $display("gain_mid_db = %.6f", 20.0 * $log10(dut.GAIN_MID));
        $display("f_upper_khz = %.6f", dut.F_UPPER / 1e3);
        $display("f_lower_hz = %.6f", dut.F_LOWER);
        $display("cnet_diff_pf = %.6f", cnet_diff * 1e12);
        $display("cnet_cm_pf = %.6f", cnet_cm * 1e12);
        $display("cnet_se_pf = %.6f", cnet_se * 1e12);
        $display("gpin_diff_ns = %.6f", dut.gpin_diff * 1e9);
        $display("gpin_cm_ns = %.6f", dut.gpin_cm * 1e9);
        $display("en_100hz_nv = %.6f", $sqrt(dut.noise_density(100.0)) * 1e9);
        $display("vn_ota_uvrms = %.6f", dut.noise_rms(1.0, 10e3) * 1e6);
        $display("en_nc_100hz_uv = %.6f", $sqrt(dut.electrode_noise_density(100.0, dut.R_EL, dut.C_EL)) * 1e6);
        $display("in_100hz_model_fa = %.6f", $sqrt(dut.electrode_noise_density(100.0, dut.R_EL, dut.C_EL))
                 / dut.electrode_impedance(100.0, dut.R_EL, dut.C_EL) * 1e15);
        $display("vn_nc_model_uvrms = %.6f", dut.electrode_noise_rms(1.0, 10e3, dut.R_EL, dut.C_EL) * 1e6);
        $display("vn_dry_model_uvrms = %.6f", dut.electrode_noise_rms(1.0, 10e3, R_DRY, C_DRY) * 1e6);
        $finish;
    end

endmodule
