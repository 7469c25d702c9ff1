`timescale 1ns / 1fs

// Real-number model of the preamplifier from the microphone's signal current to out. The core
// turns the current into a voltage with Rm0 = Rf alpha / (1 + alpha) behind its complex pole
// pair, and the type-2 DC servo takes the low frequencies away as a second-order high pass.
// The input-referred noise is added ahead of both, and the distortion, the supply ripple and
// the output swing of the circuit are applied at out. Both sections are bilinear transforms at
// step_s, so the model is stable for any step.
module preamp_model #(
    parameter real output_level_v = 0.57,                     // V, out sits at vref
    parameter real feedback_resistance_ohm = 125e3,           // Ohm, Rf
    parameter real mirror_ratio = 4.0,                        // alpha, M3:M2
    parameter real servo_source_transconductance_s = 70e-6,   // S, G_s
    parameter real servo_transconductance_s = 45e-9,          // S, g_p
    parameter real servo_gate_capacitance_f = 485e-12,        // F, C_I
    parameter real servo_integral_transconductance_s = 10e-9, // S, g_i
    parameter real servo_integrator_capacitance_f = 88e-12,   // F, C_INT
    parameter real servo_integrator_conductance_s = 1e-9,     // S, g_l, the integrator's leak
    parameter real core_natural_frequency_hz = 170e3,         // Hz, f_n
    parameter real core_damping = 0.57,                       // zeta
    parameter real noise_density_a_per_rthz = 2.5e-12,        // A/rtHz, white, input-referred
    parameter real noise_corner_hz = 300.0,                   // Hz, flicker corner
    parameter real second_order_per_v = 0.05,                 // 1/V, k2
    parameter real third_order_per_v2 = -0.1,                 // 1/V^2, k3
    parameter real output_floor_v = 0.35,                     // V
    parameter real output_ceiling_v = 0.95,                   // V
    parameter real supply_gain = 0.01,                        // V/V
    parameter real step_s = 1e-6,                             // s
    parameter integer seed = 1                                // noise seed
) (
    input real microphone_current_a,
    input real supply_ripple_v,
    output real output_v
);

    localparam real pi = 3.14159265358979323846;

    // flicker bank, a third of a decade apart
    localparam integer flicker_sections = 21;
    localparam real lowest_flicker_hz = 0.1;
    localparam real flicker_spacing = 2.15443469003188372;  // 10^(1/3)

    // transimpedance and servo
    localparam real midband_transimpedance_ohm =
        feedback_resistance_ohm * mirror_ratio / (1.0 + mirror_ratio);  // Rm0
    localparam real servo_crossover_rad_s = midband_transimpedance_ohm
        * servo_source_transconductance_s * servo_transconductance_s / servo_gate_capacitance_f;  // w_c
    localparam real servo_zero_rad_s =
        servo_integral_transconductance_s / servo_integrator_capacitance_f;  // w_z
    localparam real servo_leak_rad_s =
        servo_integrator_conductance_s / servo_integrator_capacitance_f;  // w_l
    localparam real core_natural_rad_s = 2.0 * pi * core_natural_frequency_hz;  // w_n

    // bilinear transform, s = K (1 - 1/z) / (1 + 1/z)
    localparam real bilinear_k = 2.0 / step_s;

    real servo_b0, servo_b1, servo_b2, servo_a1, servo_a2;
    real core_b0, core_b1, core_b2, core_a1, core_a2;
    real servo_state1, servo_state2, core_state1, core_state2;

    real white_sigma_a;
    real flicker_gain [flicker_sections];
    real flicker_feedback [flicker_sections];
    real flicker_sigma_a [flicker_sections];
    real flicker_state [flicker_sections];

    // $dist_normal reads and writes its seed, which the lint does not see
    /* verilator lint_off UNUSEDSIGNAL */
    integer noise_seed;
    /* verilator lint_on UNUSEDSIGNAL */
    real noise_a, drive_a, section_a, current_a;
    real servo_a, core_a, deviation_v, level_v;

    // Coefficients of (n2 s^2 + n1 s + n0) / (s^2 + d1 s + d0) after the bilinear transform
    task automatic bilinear(input real n2, n1, n0, d1, d0, output real b0, b1, b2, a1, a2);
        real k2, norm;
        k2 = bilinear_k * bilinear_k;
        norm = k2 + d1 * bilinear_k + d0;
        b0 = (n2 * k2 + n1 * bilinear_k + n0) / norm;
        b1 = 2.0 * (n0 - n2 * k2) / norm;
        b2 = (n2 * k2 - n1 * bilinear_k + n0) / norm;
        a1 = 2.0 * (d0 - k2) / norm;
        a2 = (k2 - d1 * bilinear_k + d0) / norm;
    endtask

    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) * 1e-6;
    endfunction

    initial begin : coefficients
        real corner_rad_s, flicker_level;
        integer k;

        // Delays are rounded to the 1 fs precision, and a step that rounds to zero would hang
        if (step_s < 1e-12) $fatal(1, "step_s = %g s is below 1 ps", step_s);

        // servo high pass 1 / (1 + L), L(s) = (w_c / s)(1 + w_z / (s + w_l)):
        // HP(s) = s (s + w_l) / (s^2 + (w_c + w_l) s + w_c (w_l + w_z))
        bilinear(1.0, servo_leak_rad_s, 0.0, servo_crossover_rad_s + servo_leak_rad_s,
                 servo_crossover_rad_s * (servo_leak_rad_s + servo_zero_rad_s),
                 servo_b0, servo_b1, servo_b2, servo_a1, servo_a2);

        // core low pass LP(s) = w_n^2 / (s^2 + 2 zeta w_n s + w_n^2)
        bilinear(0.0, 0.0, core_natural_rad_s * core_natural_rad_s,
                 2.0 * core_damping * core_natural_rad_s, core_natural_rad_s * core_natural_rad_s,
                 core_b0, core_b1, core_b2, core_a1, core_a2);

        servo_state1 = 0.0;
        servo_state2 = 0.0;
        core_state1 = 0.0;
        core_state2 = 0.0;

        // A sampled white density d has variance d^2 / (2 step) per sample
        noise_seed = seed;
        white_sigma_a = noise_density_a_per_rthz * $sqrt(0.5 / step_s);

        // Lorentzians of equal variance C ln(spacing), C = d^2 f_c, add up to C / f. Each
        // section is a bilinear low pass driven by its own white noise and starts from its
        // stationary state, because the lowest ones would take seconds to settle.
        flicker_level = noise_density_a_per_rthz * noise_density_a_per_rthz * noise_corner_hz
            * $ln(flicker_spacing);
        for (k = 0; k < flicker_sections; k++) begin
            corner_rad_s = 2.0 * pi * lowest_flicker_hz * flicker_spacing ** k;
            flicker_gain[k] = corner_rad_s / (bilinear_k + corner_rad_s);
            flicker_feedback[k] = (bilinear_k - corner_rad_s) / (bilinear_k + corner_rad_s);
            flicker_sigma_a[k] = $sqrt(2.0 * flicker_level / (corner_rad_s * step_s));
            flicker_state[k] = 0.0;
            if (flicker_level > 0.0)
                flicker_state[k] = flicker_gain[k] * flicker_sigma_a[k]
                    * $sqrt(bilinear_k / corner_rad_s) * gaussian();
        end

        output_v = output_level_v;
    end

    always begin
        #(step_s * 1s);

        // input-referred noise
        noise_a = 0.0;
        if (noise_density_a_per_rthz != 0.0) begin
            noise_a = white_sigma_a * gaussian();
            if (noise_corner_hz > 0.0)
                for (int k = 0; k < flicker_sections; k++) begin
                    drive_a = flicker_sigma_a[k] * gaussian();
                    section_a = flicker_gain[k] * drive_a + flicker_state[k];
                    flicker_state[k] = flicker_feedback[k] * section_a + flicker_gain[k] * drive_a;
                    noise_a += section_a;
                end
        end
        current_a = microphone_current_a + noise_a;

        // servo high pass
        servo_a = servo_b0 * current_a + servo_state1;
        servo_state1 = servo_b1 * current_a - servo_a1 * servo_a + servo_state2;
        servo_state2 = servo_b2 * current_a - servo_a2 * servo_a;

        // core pole pair
        core_a = core_b0 * servo_a + core_state1;
        core_state1 = core_b1 * servo_a - core_a1 * core_a + core_state2;
        core_state2 = core_b2 * servo_a - core_a2 * core_a;

        // v = Rm0 HP LP i, bent by k2 and k3
        deviation_v = midband_transimpedance_ohm * core_a;
        level_v = output_level_v + deviation_v + second_order_per_v * deviation_v ** 2
            + third_order_per_v2 * deviation_v ** 3 + supply_gain * supply_ripple_v;

        // out swings only between the floor and the ceiling of its devices
        if (level_v > output_ceiling_v)
            output_v = output_ceiling_v;
        else if (level_v < output_floor_v)
            output_v = output_floor_v;
        else
            output_v = level_v;
    end

endmodule
