`timescale 1ns / 1fs

module preamp_model_tb #(
    parameter real output_level_v = 0.57,
    parameter real feedback_resistance_ohm = 125e3,
    parameter real mirror_ratio = 4.0,
    parameter real servo_source_transconductance_s = 70e-6,
    parameter real servo_transconductance_s = 45e-9,
    parameter real servo_gate_capacitance_f = 485e-12,
    parameter real servo_integral_transconductance_s = 10e-9,
    parameter real servo_integrator_capacitance_f = 88e-12,
    parameter real servo_integrator_conductance_s = 1e-9,
    parameter real core_natural_frequency_hz = 170e3,
    parameter real core_damping = 0.57,
    parameter real noise_density_a_per_rthz = 2.5e-12,
    parameter real noise_corner_hz = 300.0,
    parameter real second_order_per_v = 0.05,
    parameter real third_order_per_v2 = -0.1,
    parameter real output_floor_v = 0.35,
    parameter real output_ceiling_v = 0.95,
    parameter real supply_gain = 0.01,
    parameter real step_s = 1e-6,
    parameter integer seed = 1
);

    localparam real pi = 3.14159265358979323846;

    real microphone_current_a = 0.0;
    real supply_ripple_v = 0.0;
    real output_v;

    real tone_hz, peak_a, settle_s, window_s, ripple_v, ripple_hz, drift_s;
    string path;
    integer file, first_sample, last_sample;

    preamp_model #(
        .output_level_v(output_level_v),
        .feedback_resistance_ohm(feedback_resistance_ohm),
        .mirror_ratio(mirror_ratio),
        .servo_source_transconductance_s(servo_source_transconductance_s),
        .servo_transconductance_s(servo_transconductance_s),
        .servo_gate_capacitance_f(servo_gate_capacitance_f),
        .servo_integral_transconductance_s(servo_integral_transconductance_s),
        .servo_integrator_capacitance_f(servo_integrator_capacitance_f),
        .servo_integrator_conductance_s(servo_integrator_conductance_s),
        .core_natural_frequency_hz(core_natural_frequency_hz),
        .core_damping(core_damping),
        .noise_density_a_per_rthz(noise_density_a_per_rthz),
        .noise_corner_hz(noise_corner_hz),
        .second_order_per_v(second_order_per_v),
        .third_order_per_v2(third_order_per_v2),
        .output_floor_v(output_floor_v),
        .output_ceiling_v(output_ceiling_v),
        .supply_gain(supply_gain),
        .step_s(step_s),
        .seed(seed)
    ) dut (
        .microphone_current_a(microphone_current_a),
        .supply_ripple_v(supply_ripple_v),
        .output_v(output_v)
    );

    initial begin
        // stimulus
        if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "no +tone_hz");
        if (!$value$plusargs("peak_a=%f", peak_a)) $fatal(1, "no +peak_a");
        if (!$value$plusargs("settle_s=%f", settle_s)) $fatal(1, "no +settle_s");
        if (!$value$plusargs("window_s=%f", window_s)) $fatal(1, "no +window_s");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
        ripple_v = 0.0;
        ripple_hz = 0.0;
        if ($value$plusargs("ripple_v=%f", ripple_v) && !$value$plusargs("ripple_hz=%f", ripple_hz))
            $fatal(1, "+ripple_v without +ripple_hz");

        first_sample = $rtoi(settle_s / step_s + 0.5);
        last_sample = $rtoi((settle_s + window_s) / step_s + 0.5);
        if (first_sample < 1 || last_sample <= first_sample)
            $fatal(1, "the window must start after the first step and hold at least two samples");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // The model updates at whole steps, so the inputs change half a step earlier and out
        // is read half a step later. Each input is the tone at the model's next update.
        #(0.5 * step_s * 1s);
        for (int sample = 1; sample <= last_sample; sample++) begin
            microphone_current_a = peak_a * $sin(2.0 * pi * tone_hz * sample * step_s);
            supply_ripple_v = ripple_v * $sin(2.0 * pi * ripple_hz * sample * step_s);
            #(step_s * 1s);
            if (sample >= first_sample)
                $fwrite(file, "%.12e %.15e\n", sample * step_s, output_v);
        end
        $fclose(file);

        // Every delay is rounded to 1 fs, so a tiny step would drift off its own time axis
        drift_s = $realtime / 1s - (last_sample + 0.5) * step_s;
        if (drift_s * drift_s > 1e-12 * ($realtime / 1s) ** 2)
            $fatal(1, "the simulator ran %g s for %g s of samples", $realtime / 1s, (last_sample + 0.5) * step_s);
        $finish;
    end

endmodule
