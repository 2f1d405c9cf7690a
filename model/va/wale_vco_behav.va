// Behavioural ring oscillator for the settling run, phase kept as a continuous state.
`include "constants.vams"
`include "disciplines.vams"

module wale_vco_behav(vctrl, out);
    input vctrl;
    output out;
    electrical vctrl, out;
    electrical excess;                      // phase ahead of f0 * t, in cycles

    parameter real f0 = 800e6 from (0:inf);        // frequency at vmid
    parameter real kvco_rel = 0.6;                  // relative gain, per volt
    parameter real vmid = 0.9;
    parameter real amplitude = 1.0 from (0:inf);
    parameter real edge_lag = 0.05e-12 from (0:inf);

    real frequency, phase, half_cycles;

    analog begin
        frequency = f0 * (1 + kvco_rel * (V(vctrl) - vmid));

        // Only the phase ahead of f0 * t is a state. The whole phase reaches
        // 1600 cycles in 2 us, where reltol alone would allow 1.6 cycles.
        V(excess) <+ idt(frequency - f0, 0);

        // Minimum at whole cycles, rising zero crossing at a quarter cycle
        phase = f0 * $abstime + V(excess);
        V(out) <+ -amplitude * cos(`M_TWO_PI * phase);

        // The adc_bridge acts only at time points, so the step is bounded to
        // put one just past each zero crossing. Without it every edge is late
        // by up to one step (25 ps at 50 steps a cycle). OpenVAF crashes on
        // ceil(), hence -floor(-x).
        half_cycles = 2 * (phase - 0.25);
        $bound_step((-floor(-half_cycles) - half_cycles) / (2 * max(frequency, 0.01 * f0)) + edge_lag);
    end
endmodule
