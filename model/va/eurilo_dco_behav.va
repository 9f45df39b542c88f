// Behavioural DCO

`include "constants.vams"
`include "disciplines.vams"

module eurilo_dco_behav (outp, outn,
                         coarse4, coarse3, coarse2, coarse1, coarse0,
                         fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0);

    inout outp, outn;
    input coarse4, coarse3, coarse2, coarse1, coarse0;
    input fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical outp, outn;
    electrical coarse4, coarse3, coarse2, coarse1, coarse0;
    electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;

    // Phase in cycles
    electrical phase;

    // Frequency at coarse 0 and fine 0 (Hz), and the drop per code step
    parameter real f_top = 3.1932e9 from (0:inf);
    parameter real k_coarse = 14.0e6 from [0:inf);
    parameter real k_fine = 150.0e3 from [0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real sharpness = 3.0 from (0:inf);

    // Time step: at least points_per_cycle a cycle, and edge_step at each
    // output crossing so that a bridge on the output times the edge to
    // within edge_step
    parameter real points_per_cycle = 50.0 from [1:inf);
    parameter real edge_step = 0.25e-12 from (0:inf);

    // Scale of the phase integrator; any value works, this one keeps its
    // current near 1 mA
    parameter real c_phase = 1.0e-12 from (0:inf);

    real coarse_code;
    real fine_code;
    real frequency;
    real wave;
    real half_cycles;
    real to_edge;

    analog begin
        // Read the codes as fractions of vdd. A bit at 1 adds capacitance,
        // so it lowers the frequency.
        coarse_code = (16.0 * V(coarse4) + 8.0 * V(coarse3) + 4.0 * V(coarse2)
                       + 2.0 * V(coarse1) + V(coarse0)) / vdd;
        fine_code = (128.0 * V(fine7) + 64.0 * V(fine6) + 32.0 * V(fine5)
                     + 16.0 * V(fine4) + 8.0 * V(fine3) + 4.0 * V(fine2)
                     + 2.0 * V(fine1) + V(fine0)) / vdd;
        frequency = f_top - k_coarse * coarse_code - k_fine * fine_code;

        // Integrate the phase
        I(phase) <+ c_phase * (ddt(V(phase)) - frequency);

        // Shape a full-swing differential clock
        wave = tanh(sharpness * sin(2.0 * `M_PI * V(phase))) / tanh(sharpness);
        V(outp) <+ 0.5 * vdd * (1.0 + wave);
        V(outn) <+ 0.5 * vdd * (1.0 - wave);

        // Halve the step towards each crossing down to edge_step. The bound
        // is predicted from the phase, because OpenVAF gives wrong results
        // for cross() and timer().
        half_cycles = 2.0 * V(phase);
        to_edge = (floor(half_cycles) + 1.0 - half_cycles) / (2.0 * frequency);
        $bound_step(min(1.0 / (points_per_cycle * frequency), max(edge_step, 0.5 * to_edge)));
    end

endmodule
