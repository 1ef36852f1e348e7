// Hysteretic comparator, behavioural model

`include "disciplines.vams"
`include "constants.vams"

module comparator(INP, INN, OUT, VDD, VSS);
    inout INP, INN, OUT, VDD, VSS;
    electrical INP, INN, OUT, VDD, VSS;
    electrical state, complement, lag;

    // Trip points of INP against INN at the reference point
    parameter real trip_upper = 30.35e-3 from (-1:1);
    parameter real trip_lower = -30.35e-3 from (-1:1);

    // Temperature and supply terms of the trip points, in V/K, V/K2 and V/V
    parameter real trip_upper_tc1 = 5.32e-6;
    parameter real trip_upper_tc2 = -5.43e-8;
    parameter real trip_upper_vc = 0.0;
    parameter real trip_lower_tc1 = -5.32e-6;
    parameter real trip_lower_tc2 = 5.43e-8;
    parameter real trip_lower_vc = 0.0;

    // Reference point of every term
    parameter real temperature_reference = 27.0;
    parameter real supply_reference = 3.3 from (0:inf);

    // Delay from INP crossing a trip to OUT crossing half supply, and its terms in 1/K and 1/K2
    parameter real delay_rise = 36.37e-9 from [0.1e-9:inf);
    parameter real delay_fall = 45.31e-9 from [0.1e-9:inf);
    parameter real delay_rise_tc1 = 4.301e-3;
    parameter real delay_rise_tc2 = 1.883e-5;
    parameter real delay_fall_tc1 = 4.563e-3;
    parameter real delay_fall_tc2 = 1.879e-5;

    // Settled output levels
    parameter real output_high_drop = 0.0 from [0:inf);
    parameter real output_low = 0.029e-6 from [0:inf);

    // Supply current with OUT high and with OUT low
    parameter real supply_current_high = 9.773e-6 from [0:inf);
    parameter real supply_current_low = 14.032e-6 from [0:inf);

    // Smooth the latch over 0.1 mV, so that Newton converges at every sweep point. The fold
    // of the smoothed latch lies about 0.4 mV inside its threshold, which is moved out below.
    localparam real smoothing = 0.1e-3;
    localparam real step_width = 0.01;
    localparam real state_conductance = 1e-3;
    localparam real state_capacitance = 1e-13;
    localparam real lag_capacitance = 1e-12;
    localparam real output_resistance = 100.0;

    real supply, difference, temperature_offset, supply_offset, upper, lower, window, fold;
    real threshold, drive, scale_rise, scale_fall, tau_rise, tau_fall, tau, high, target, current;

    analog begin
        supply = V(VDD, VSS);
        difference = V(INP, INN);
        temperature_offset = $temperature - `P_CELSIUS0 - temperature_reference;
        supply_offset = supply - supply_reference;

        // Trip points at this temperature and supply
        upper = trip_upper + trip_upper_tc1 * temperature_offset + trip_upper_tc2 * temperature_offset ** 2
                + trip_upper_vc * supply_offset;
        lower = trip_lower + trip_lower_tc1 * temperature_offset + trip_lower_tc2 * temperature_offset ** 2
                + trip_lower_vc * supply_offset;
        window = max(upper - lower, 4 * smoothing);

        // Move each threshold out by the distance from the fold of the latch to its threshold
        fold = smoothing * ln(sqrt(window / (2 * smoothing)) + sqrt(window / (2 * smoothing) - 1));
        fold = fold + window * 0.5 * (1 - tanh(fold / smoothing));

        // Latch: state 0 below the window, 1 above it, and either one inside it
        threshold = upper + fold - (window + 2 * fold) * V(state);
        drive = 0.5 * (1 + tanh((difference - threshold) / smoothing));
        I(state) <+ state_conductance * (V(state) - drive) + ddt(state_capacitance * V(state));

        // Hold the complement of the state on a node of its own. ngspice tests convergence
        // against a node's own voltage, so a state near 1 V settles up to 1 mV short of its
        // fold and trips late on the way down, while its complement is then near 0 V.
        I(complement) <+ state_conductance * (V(complement) - (1 - drive))
                         + ddt(state_capacitance * V(complement));

        // Delay the state by a first-order lag with a time constant for each edge, less the
        // time constant of the state itself
        scale_rise = 1 + delay_rise_tc1 * temperature_offset + delay_rise_tc2 * temperature_offset ** 2;
        scale_fall = 1 + delay_fall_tc1 * temperature_offset + delay_fall_tc2 * temperature_offset ** 2;
        tau_rise = max(delay_rise * scale_rise, 0.1e-9) / ln(2) - state_capacitance / state_conductance;
        tau_fall = max(delay_fall * scale_fall, 0.1e-9) / ln(2) - state_capacitance / state_conductance;
        tau = tau_fall + (tau_rise - tau_fall) * 0.5 * (1 + tanh((V(state) - V(lag)) / step_width));
        I(lag) <+ lag_capacitance * (V(lag) - V(state)) / tau + ddt(lag_capacitance * V(lag));

        // Drive OUT from the rail on its side
        high = 0.5 * (1 + tanh((V(lag) - 0.5) / step_width));
        target = V(VSS) + output_low + (supply - output_high_drop - output_low) * high;
        current = (target - V(OUT)) / output_resistance;
        I(VDD, OUT) <+ current * high;
        I(VSS, OUT) <+ current * (1 - high);

        // Quiescent supply current
        I(VDD, VSS) <+ supply_current_low + (supply_current_high - supply_current_low) * high;
    end
endmodule
