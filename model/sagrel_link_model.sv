// SAGREL link real-number model
`timescale 1ns/1ps

module sagrel_link_model #(
    // Defaults are the typical figures of the model bench with the core
    // extracted (signoff sim signoff/sagrel.toml model --corner typical).
    parameter real swing_v       = 0.513, // settled high level of a line, V
    parameter real near_delay_ns = 1.54,  // d edge to mid-swing of the rising near end
    parameter real near_rise_ns  = 1.90,  // near end, 10 to 90%
    parameter real far_delay_ns  = 1.81,  // d edge to mid-swing of the rising far end
    parameter real far_rise_ns   = 2.36,  // far end, 10 to 90%
    parameter real rx_delay_ns   = 0.618, // far-end crossing to rxout
    parameter real rx_offset_v   = 0.0,   // input-referred offset of the receiver
    parameter real c_line_pf     = 2.16,  // line capacitance that a pull-up charges
    parameter real share         = 0.818, // fraction of the way to mid-swing that the share brings
    parameter real q_edge_pc     = 0.344, // logic and receiver charge per transition, rc_en low
    parameter real q_edge_rc_pc  = 0.472, // the same with rc_en high
    parameter real i_tx_ua       = 4.14,  // static current of vdd_drv and vdd_tx
    parameter real i_rx_ua       = 8.45   // static current of vdd_rx
) (
    input  logic d,
    input  logic rc_en,
    output logic rxout,
    output real  far_p,
    output real  far_n,
    output real  charge_pc,
    output real  near_p,
    output real  near_n
);

    // Update the real outputs on this grid and at every edge. The receiver
    // decides from the closed form of the far ends, not from the grid.
    localparam real step_ns = 0.1;

    // First-order edges, started early enough to pass mid-swing at the delay
    localparam real near_tau = near_rise_ns / $ln(9.0);
    localparam real far_tau = far_rise_ns / $ln(9.0);
    localparam real near_lead = near_delay_ns - near_tau * $ln(2.0);
    localparam real far_lead = far_delay_ns - far_tau * $ln(2.0);

    // Segments of each line end: start level, goal and start time
    real near_p_start, near_p_goal, near_n_start, near_n_goal, near_time;
    real far_p_start, far_p_goal, far_n_start, far_n_goal, far_time;

    // Charge, pC
    real edge_pc = 0.0;
    real pullup_done_pc = 0.0;
    real pullup_pc = 0.0;
    real share_level;
    logic rising_p;

    logic near_data, far_data, near_level, far_level, last_d;
    integer segment = 0;
    integer decision = 0;
    bit started = 0;

    function automatic real settle(real start, real goal, real from, real tau, real now);
        return goal + (start - goal) * $exp(-(now - from) / tau);
    endfunction

    function automatic real high_if(logic level);
        return level ? swing_v : 0.0;
    endfunction

    // Evaluate every real output at the present time
    task automatic evaluate;
        real now, line_level;
        now = $realtime;
        near_p = settle(near_p_start, near_p_goal, near_time, near_tau, now);
        near_n = settle(near_n_start, near_n_goal, near_time, near_tau, now);
        far_p = settle(far_p_start, far_p_goal, far_time, far_tau, now);
        far_n = settle(far_n_start, far_n_goal, far_time, far_tau, now);

        // The pull-up supplies what the rising line gains above the level
        // that the share left it at. A pi line holds the mean of its ends.
        line_level = rising_p ? (near_p + far_p) / 2.0 : (near_n + far_n) / 2.0;
        if (c_line_pf * (line_level - share_level) > pullup_pc)
            pullup_pc = c_line_pf * (line_level - share_level);
        charge_pc = edge_pc + pullup_done_pc + pullup_pc + (i_tx_ua + i_rx_ua) * now * 1e-3;
    endtask

    // start settled on the first data level
    initial begin
        if (near_lead < 0.0 || far_lead < 0.0)
            $fatal(1, "sagrel_link_model: a delay is shorter than its rise time allows");
        wait (!$isunknown(d));
        last_d = d;
        near_level = d;
        far_level = d;
        rising_p = d;
        near_p_start = high_if(d);
        near_p_goal = near_p_start;
        near_n_start = high_if(!d);
        near_n_goal = near_n_start;
        far_p_start = near_p_start;
        far_p_goal = near_p_goal;
        far_n_start = near_n_start;
        far_n_goal = near_n_goal;
        near_time = $realtime;
        far_time = $realtime;
        share_level = swing_v;
        rxout = far_p_start - far_n_start - rx_offset_v > 0.0;
        started = 1;
        forever begin
            evaluate;
            #(step_ns);
        end
    end

    // schedule both ends of each data edge
    always @(d) begin
        if (started && !$isunknown(d) && d !== last_d) begin
            last_d = d;
            edge_pc = edge_pc + (rc_en ? q_edge_rc_pc : q_edge_pc);
            near_data <= #(near_lead) d;
            far_data <= #(far_lead) d;
        end
    end

    // near ends: new segments, and the share of the line that now rises
    always @(near_data) begin
        if (started && near_data !== near_level) begin
            real level_p, level_n, fraction;
            near_level = near_data;
            evaluate;
            pullup_done_pc = pullup_done_pc + pullup_pc;
            pullup_pc = 0.0;
            level_p = (near_p + far_p) / 2.0;
            level_n = (near_n + far_n) / 2.0;
            fraction = rc_en ? share : 0.0;
            rising_p = near_data;
            share_level = near_data ? level_p + fraction * (level_n - level_p) / 2.0
                                    : level_n + fraction * (level_p - level_n) / 2.0;
            near_p_start = near_p;
            near_n_start = near_n;
            near_p_goal = high_if(near_data);
            near_n_goal = high_if(!near_data);
            near_time = $realtime;
        end
    end

    // far ends: new segments, and the receiver's next decision
    always @(far_data) begin
        if (started && far_data !== far_level) begin
            real start_difference, goal_difference;
            far_level = far_data;
            evaluate;
            far_p_start = far_p;
            far_n_start = far_n;
            far_p_goal = high_if(far_data);
            far_n_goal = high_if(!far_data);
            far_time = $realtime;
            segment = segment + 1;

            // Both far ends share one time constant, so their difference
            // settles as one exponential and crosses the offset at a time
            // given in closed form. A new segment before then cancels it.
            start_difference = far_p_start - far_n_start - rx_offset_v;
            goal_difference = far_p_goal - far_n_goal - rx_offset_v;
            if ((start_difference > 0.0) != (goal_difference > 0.0))
                decision <= #(far_tau * $ln((start_difference - goal_difference) / -goal_difference)) segment;
        end
    end

    // comparator output after its delay
    always @(decision)
        if (decision == segment)
            rxout <= #(rx_delay_ns) (far_p_goal - far_n_goal - rx_offset_v > 0.0);

endmodule
