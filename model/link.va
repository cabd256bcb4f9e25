// Capacitive link, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module link(din, dout, pd, vdd, vss, vdd_rx, vss_rx);
    input din, pd, vdd, vss, vdd_rx, vss_rx;
    output dout;
    electrical din, dout, pd, vdd, vss, vdd_rx, vss_rx;
    electrical lagged, in_p, in_n, latch, post;

    // Transmitter
    parameter real transmitter_delay = 0.3e-9 from (0:inf);
    parameter real transmitter_edge = 0.2e-9 from (0:inf);

    // Coupling and input network
    parameter real pulse_amplitude = 0.8 exclude 0;
    parameter real input_time_constant = 1.75e-9 from (0:inf);
    parameter real coupling_mismatch = 0 from (-1:1);

    // Latch, reset low while pd is high
    parameter real threshold_rise = 40e-3;
    parameter real threshold_fall = -40e-3;
    parameter real transition_width = 0.5e-3 from (0:inf);
    parameter real latch_time_constant_rise = 1e-9 from (0:inf);
    parameter real latch_time_constant_fall = 1e-9 from (0:inf);

    // Post-amplifier and output stage
    parameter real output_delay_rise = 1.5e-9 from (0:inf);
    parameter real output_delay_fall = 1.5e-9 from (0:inf);
    parameter real output_edge = 0.5e-9 from (0:inf);
    parameter real output_high = 1.8;
    parameter real output_low = 0;
    parameter real output_resistance = 100 from (0:inf);

    real unit, supply, lag, latch_time_constant, edge_width, step_share, coupling, coupling_p, coupling_n;
    real tx, tx_p, tx_n, vin, centre, half, target, reset, settle, restore, post_time_constant, level;

    analog begin
        // Every state equation is a current into a 1 pF node, so that its terms keep ordinary sizes.
        unit = 1e-12;

        // Hold the supply above 0.1 V
        // The first iterations of an operating point start from zero, where the divisions below would fail.
        supply = max(V(vdd, vss), 0.1);

        // Shape the transmitter edge
        // A first-order lag of din gives the delay. tanh then restores the edge on the lagged ramp, whose slope
        // at mid-supply is half the supply over the lag.
        lag = transmitter_delay / `M_LN2;
        edge_width = transmitter_edge * supply / (2 * lag * 2 * atanh(0.8));
        I(lagged) <+ unit * (V(lagged) - V(din, vss)) / lag;
        I(lagged) <+ ddt(unit * V(lagged));
        tx = tanh((V(lagged) - supply / 2) / edge_width);
        tx_p = V(vss) + V(vdd, vss) * (1 + tx) / 2;
        tx_n = V(vss) + V(vdd, vss) * (1 - tx) / 2;

        // Scale the coupling to the pulse amplitude
        // pulse_amplitude is the peak of in_p - in_n after a rising Din edge, so a negative value inverts the link.
        // A linear edge of length T into the input network reaches tau / T * (1 - exp(-T / tau)) of its step.
        step_share = input_time_constant / (1.25 * transmitter_edge)
                     * (1 - exp(-1.25 * transmitter_edge / input_time_constant));
        coupling = pulse_amplitude / (2 * supply * step_share);
        coupling_p = coupling * (1 + coupling_mismatch / 2);
        coupling_n = coupling * (1 - coupling_mismatch / 2);

        // Couple into the input network
        // in_p and in_n hold each input's offset from vcm. The coupling capacitors see the transmitter against
        // vss_rx, so the ground swing enters both inputs, and their mismatch turns it into a differential input.
        I(in_p) <+ unit * V(in_p) / input_time_constant;
        I(in_p) <+ ddt(unit * (V(in_p) - coupling_p * (tx_p - V(vss_rx))));
        I(in_n) <+ unit * V(in_n) / input_time_constant;
        I(in_n) <+ ddt(unit * (V(in_n) - coupling_n * (tx_n - V(vss_rx))));

        // Switch the latch with hysteresis
        // The state runs from -1 (low) to +1 (high). Its own feedback moves the switching point from
        // threshold_rise in the low state to threshold_fall in the high state.
        vin = V(in_p) - V(in_n);
        centre = (threshold_rise + threshold_fall) / 2;
        half = (threshold_rise - threshold_fall) / 2;
        target = tanh((vin - centre + half * V(latch)) / transition_width);

        // Hold the low state in power-down
        reset = (1 + tanh((V(pd, vss_rx) - V(vdd_rx, vss_rx) / 2) / 0.1)) / 2;
        target = target * (1 - reset) - reset;
        latch_time_constant = (latch_time_constant_rise + latch_time_constant_fall) / 2
                              + (latch_time_constant_rise - latch_time_constant_fall) / 2 * target;
        I(latch) <+ unit * (V(latch) - target) / latch_time_constant;
        I(latch) <+ ddt(unit * V(latch));

        // Delay through the post-amplifier
        // The latch state is squared up first, so that the RC delay counts from its midpoint. The time constant
        // follows the direction of the edge.
        settle = tanh(V(latch) / 0.05);
        post_time_constant = ((output_delay_rise + output_delay_fall) / 2
                              + (output_delay_rise - output_delay_fall) / 2 * settle) / `M_LN2;
        I(post) <+ unit * (V(post) - settle) / post_time_constant;
        I(post) <+ ddt(unit * V(post));

        // Drive the output levels against vss_rx
        // post crosses zero with a slope of 1 / time constant, so the tanh width sets the 10% to 90% edge.
        restore = output_edge / (2 * atanh(0.8) * post_time_constant);
        level = output_low + (output_high - output_low) * (1 + tanh(V(post) / restore)) / 2;
        I(dout, vss_rx) <+ (V(dout, vss_rx) - level) / output_resistance;
    end
endmodule
