// Real-number model of one vilbiofront channel driven from its electrodes.
`timescale 1ns / 1ps

module vilbiofront_model #(
    parameter real TSTEP = 10e-6,       // s, one update per clk

    // ELECTRODES
    parameter real R_EL = 1e9,          // Ohm, each electrode
    parameter real C_EL = 20e-12,       // F

    // INPUT NETWORK
    parameter real CIN = 10e-12,
    parameter real CF = 100e-15,        // drawn Cf plus the OTA's Miller coupling to OUTN
    parameter real CP_DIFF = 2e-12,     // summing node to AC ground, differential
    parameter real CP_CM = 1e-12,       // the same, common mode
    parameter real CCM = 1e-12,         // summing node to M
    parameter real RF = 3e12,           // feedback pseudo-resistor

    // OTA
    parameter real A0 = 1e4,            // open-loop gain with the PMOS gates coupled through Cc
    parameter real F_OTA = 150.0,       // Hz, its dominant pole

    // INPUT COMMON-MODE LOOP
    parameter real K_TN = 0.76,         // OTA tail node over the summing nodes' common mode
    parameter real H_ICM = 570.0,       // M over the tail node, inverting
    parameter real F_ICM = 330.0,       // Hz, its pole

    // PIN LOADS BESIDES THE AMPLIFIER
    parameter real C_PIN = 0.15e-12,    // array parasitic, test switches, pin bias, wire
    parameter real G_PIN = 1e-13,
    parameter real C_BST_ON_DIFF = -9.8e-12,
    parameter real G_BST_ON_DIFF = 80e-12,
    parameter real C_BST_ON_CM = -9.8e-12,
    parameter real G_BST_ON_CM = 220e-12,
    parameter real C_BST_OFF_DIFF = 0.46e-12,
    parameter real G_BST_OFF_DIFF = 80e-12,
    parameter real C_BST_OFF_CM = 0.47e-12,
    parameter real G_BST_OFF_CM = 80e-12,

    // INPUT NOISE
    parameter real EN_WHITE = 40e-9,    // V/sqrt(Hz), input referred
    parameter real F_FLICKER = 100.0,   // Hz, flicker corner
    parameter real IN_WHITE = 0.3e-12,  // A/sqrt(Hz), pin current, differential, booster on
    parameter real F_IN_FLICKER = 150.0, // Hz, its flicker corner

    parameter real F_TONE = 100.0       // Hz, where the pin admittance is taken
) (
    input  logic clk,
    input  logic bst_en,
    input  real  src_p,                 // electrode sources against VCM
    input  real  src_n,
    output real  pin_p,
    output real  pin_n,
    output real  out_p,                 // against the output common mode
    output real  out_n,
    output real  cnet_diff,             // F, effective input capacitance at F_TONE
    output real  cnet_cm,
    output real  cnet_se
);

    localparam real PI = 3.14159265358979;
    localparam real W_TONE = 2.0 * PI * F_TONE;

    // AMPLIFIER AT THE PIN
    // The pin sees Cin in series with the summing node's admittance g + jb:
    // G_ser = bi^2 g / D and B_ser = bi (b (b + bi) + g^2) / D,
    // with bi = w Cin and D = g^2 + (b + bi)^2.
    function automatic real series_conductance(input real g, input real b, input real w);
        real bi;
        bi = w * CIN;
        series_conductance = bi * bi * g / (g * g + (b + bi) * (b + bi));
    endfunction

    function automatic real series_capacitance(input real g, input real b, input real w);
        real bi;
        bi = w * CIN;
        series_capacitance = bi * (b * (b + bi) + g * g) / (g * g + (b + bi) * (b + bi)) / w;
    endfunction

    // Differentially the summing node sees Cp + Ccm + Cf (1 + A),
    // with A(jw) = A0 / (1 + jw/w_ota).
    function automatic real diff_conductance(input real w);
        real x;
        x = w / (2.0 * PI * F_OTA);
        diff_conductance = w * CF * A0 * x / (1.0 + x * x);
    endfunction

    function automatic real diff_susceptance(input real w);
        real x;
        x = w / (2.0 * PI * F_OTA);
        diff_susceptance = w * (CP_DIFF + CCM + CF * (1.0 + A0 / (1.0 + x * x)));
    endfunction

    // In common mode the outputs stay at VCM and M moves by -h times the summing
    // nodes, h(jw) = H_ICM K_TN / (1 + jw/w_icm), so the node sees Cp + Cf + Ccm (1 + h).
    function automatic real cm_conductance(input real w);
        real y;
        y = w / (2.0 * PI * F_ICM);
        cm_conductance = w * CCM * H_ICM * K_TN * y / (1.0 + y * y);
    endfunction

    function automatic real cm_susceptance(input real w);
        real y;
        y = w / (2.0 * PI * F_ICM);
        cm_susceptance = w * (CP_CM + CF + CCM * (1.0 + H_ICM * K_TN / (1.0 + y * y)));
    endfunction

    // EFFECTIVE INPUT CAPACITANCE AND CONDUCTANCE AT F_TONE
    // C_net = C_ser + C_pin + C_booster under each drive. A single-ended drive is
    // half differential and half common mode.
    localparam real C_SER_DIFF = series_capacitance(diff_conductance(W_TONE), diff_susceptance(W_TONE), W_TONE);
    localparam real G_SER_DIFF = series_conductance(diff_conductance(W_TONE), diff_susceptance(W_TONE), W_TONE);
    localparam real C_SER_CM = series_capacitance(cm_conductance(W_TONE), cm_susceptance(W_TONE), W_TONE);
    localparam real G_SER_CM = series_conductance(cm_conductance(W_TONE), cm_susceptance(W_TONE), W_TONE);

    real gpin_diff, gpin_cm;

    assign cnet_diff = C_SER_DIFF + C_PIN + (bst_en ? C_BST_ON_DIFF : C_BST_OFF_DIFF);
    assign cnet_cm = C_SER_CM + C_PIN + (bst_en ? C_BST_ON_CM : C_BST_OFF_CM);
    assign cnet_se = 0.5 * (cnet_diff + cnet_cm);
    assign gpin_diff = G_SER_DIFF + G_PIN + (bst_en ? G_BST_ON_DIFF : G_BST_OFF_DIFF);
    assign gpin_cm = G_SER_CM + G_PIN + (bst_en ? G_BST_ON_CM : G_BST_OFF_CM);

    // MIDBAND GAIN AND POLES
    // Closed loop with beta = Cf / C_sum: G = (Cin/Cf) L / (1 + L), L = A0 beta;
    // the upper pole is the OTA's times (1 + L), the lower one is Rf Cf.
    localparam real C_SUM = CIN + CF + CP_DIFF + CCM;
    localparam real LOOP = A0 * CF / C_SUM;
    localparam real GAIN_MID = (CIN / CF) * LOOP / (1.0 + LOOP);
    localparam real F_UPPER = F_OTA * (1.0 + LOOP);
    localparam real F_LOWER = 1.0 / (2.0 * PI * RF * CF);

    // INPUT NOISE DENSITY
    // e_n^2(f) = EN_WHITE^2 (1 + F_FLICKER / f), in V^2/Hz at the input.
    function automatic real noise_density(input real f);
        noise_density = EN_WHITE * EN_WHITE * (1.0 + F_FLICKER / f);
    endfunction

    function automatic real noise_rms(input real f_low, input real f_high);
        noise_rms = EN_WHITE * $sqrt((f_high - f_low) + F_FLICKER * $ln(f_high / f_low));
    endfunction

    // NOISE THROUGH AN ELECTRODE
    // The pins' differential short-circuit current i_n^2(f) = IN_WHITE^2 (1 + F_IN_FLICKER / f)
    // flows through the electrode, |Z|^2 = r^2 / (1 + (f/f_el)^2) with f_el = 1/(2 pi r c),
    // and adds i_n^2 |Z|^2 to e_n^2 at the source.
    function automatic real current_density(input real f);
        current_density = IN_WHITE * IN_WHITE * (1.0 + F_IN_FLICKER / f);
    endfunction

    function automatic real electrode_impedance(input real f, input real r, input real c);
        real x;
        x = 2.0 * PI * f * r * c;
        electrode_impedance = r / $sqrt(1.0 + x * x);
    endfunction

    function automatic real electrode_noise_density(input real f, input real r, input real c);
        real z;
        z = electrode_impedance(f, r, c);
        electrode_noise_density = noise_density(f) + current_density(f) * z * z;
    endfunction

    function automatic real electrode_noise_rms(input real f_low, input real f_high, input real r, input real c);
        real f_el, white, flicker;
        f_el = 1.0 / (2.0 * PI * r * c);
        white = f_el * ($atan(f_high / f_el) - $atan(f_low / f_el));
        flicker = $ln(f_high / f_low)
                  - 0.5 * $ln((1.0 + (f_high / f_el) ** 2) / (1.0 + (f_low / f_el) ** 2));
        electrode_noise_rms = $sqrt(noise_rms(f_low, f_high) ** 2
                                    + IN_WHITE * IN_WHITE * r * r * (white + F_IN_FLICKER * flicker));
    endfunction

    // TIME STEP
    // Trapezoidal updates of the first-order sections, one sample per clk.
    // Electrode and pin, per drive: (C_EL + C_net) dp/dt + (1/R_EL + G_pin) p
    // = C_EL ds/dt + s/R_EL.
    function automatic real electrode_step(input real p_last, input real s, input real s_last,
                                           input real c_net, input real g_pin);
        real c, g;
        c = C_EL + c_net;
        g = 1.0 / R_EL + g_pin;
        electrode_step = ((c / TSTEP - g / 2.0) * p_last + (C_EL / TSTEP + 0.5 / R_EL) * s
                          + (-C_EL / TSTEP + 0.5 / R_EL) * s_last) / (c / TSTEP + g / 2.0);
    endfunction

    // Highpass at F_LOWER: y' + w y = x'.
    function automatic real highpass_step(input real y_last, input real x, input real x_last);
        real w;
        w = 2.0 * PI * F_LOWER;
        highpass_step = ((1.0 / TSTEP - w / 2.0) * y_last + (x - x_last) / TSTEP) / (1.0 / TSTEP + w / 2.0);
    endfunction

    // Lowpass at F_UPPER: z' + w z = w y.
    function automatic real lowpass_step(input real z_last, input real y, input real y_last);
        real w;
        w = 2.0 * PI * F_UPPER;
        lowpass_step = ((1.0 / TSTEP - w / 2.0) * z_last + w * (y + y_last) / 2.0) / (1.0 / TSTEP + w / 2.0);
    endfunction

    // STATE
    // Every state starts at zero, the channel at rest.
    real src_diff_last, src_cm_last;
    real pin_diff, pin_cm, high_diff, low_diff;

    // NEXT STATE
    real src_diff, src_cm;
    real pin_diff_next, pin_cm_next, high_diff_next, low_diff_next;

    assign src_diff = src_p - src_n;
    assign src_cm = 0.5 * (src_p + src_n);
    assign pin_diff_next = electrode_step(pin_diff, src_diff, src_diff_last, cnet_diff, gpin_diff);
    assign pin_cm_next = electrode_step(pin_cm, src_cm, src_cm_last, cnet_cm, gpin_cm);
    assign high_diff_next = highpass_step(high_diff, pin_diff_next, pin_diff);
    assign low_diff_next = lowpass_step(low_diff, high_diff_next, high_diff);

    always @(posedge clk) begin
        src_diff_last <= src_diff;
        src_cm_last <= src_cm;
        pin_diff <= pin_diff_next;
        pin_cm <= pin_cm_next;
        high_diff <= high_diff_next;
        low_diff <= low_diff_next;
    end

    // OUTPUTS
    // The output common mode is held by the CMFB, so only the difference moves.
    assign pin_p = pin_cm + 0.5 * pin_diff;
    assign pin_n = pin_cm - 0.5 * pin_diff;
    assign out_p = 0.5 * GAIN_MID * low_diff;
    assign out_n = -0.5 * GAIN_MID * low_diff;

endmodule
