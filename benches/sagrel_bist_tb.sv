`timescale 1ns/1ps
// Self-test bench around the link model

module sagrel_bist_tb;

    localparam int GOOD = 0;
    localparam int STUCK_LOW = 1;
    localparam int STUCK_HIGH = 2;
    localparam int INVERTED = 3;
    localparam int GARBAGE = 4;

    localparam int TYPICAL = 0;
    localparam int COLD = 1;
    localparam int ONE_BIT_LATE = 2;
    localparam int ONE_BIT_LATER = 3;

    localparam int LOCK_WINDOW = 64;
    localparam int LATE_START_BITS = 4000;
    localparam int INJECT_BIT = 1000;

    // Read 1,000 bits after the inject, not at the tester's 127,000, to keep
    // the run short. error_count never falls without a reset, so a part
    // that reads 255 here reads it at 127,000 as well.
    localparam int READ_BIT = 2000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       inject = 1'b0;
    logic       tx_data;
    logic       rx_data;
    logic       locked;
    logic [7:0] error_count;

    logic       link_d;
    logic       rxout;
    logic       rxout_typical;
    logic       rxout_cold;
    logic       rxout_late;
    logic       rxout_later;
    int         link_delay = TYPICAL;
    real        far_p;
    real        far_n;
    real        charge_pc;
    real        far_p_cold;
    real        far_n_cold;
    real        charge_pc_cold;
    real        far_p_late;
    real        far_n_late;
    real        charge_pc_late;
    real        far_p_later;
    real        far_n_later;
    real        charge_pc_later;

    int         receive_mode = GOOD;
    logic       garbage_drive = 1'b0;
    logic [30:0] garbage_d_state = 31'h2545_f491;
    logic [30:0] garbage_rx_state = 31'h0bad_cafe;
    logic       garbage_d;
    logic       garbage_rx;

    int         failures = 0;
    int         checks = 0;
    logic       reset_done = 1'b0;

    // Bench state at each rising edge
    logic [6:0] reference = 7'h7f;
    logic       inject_before = 1'b0;
    logic       launch_pending = 1'b0;
    logic       expected_tx = 1'b0;
    int         enabled_bits = 0;
    int         accepted = 0;
    int         lock_bit = -1;
    logic       locked_before = 1'b0;
    logic [7:0] count_before = 8'd0;

    sagrel_bist dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .inject(inject),
        .tx_data(tx_data),
        .rx_data(rx_data),
        .locked(locked),
        .error_count(error_count)
    );

    sagrel_link_model link (
        .d(link_d),
        .rc_en(1'b1),
        .rxout(rxout_typical),
        .far_p(far_p),
        .far_n(far_n),
        .charge_pc(charge_pc)
    );

    // Delay of the cold corner with the core extracted, 4.9 ns from d to rxout
    sagrel_link_model #(
        .far_delay_ns(2.80),
        .rx_delay_ns(2.08)
    ) link_cold (
        .d(link_d),
        .rc_en(1'b1),
        .rxout(rxout_cold),
        .far_p(far_p_cold),
        .far_n(far_n_cold),
        .charge_pc(charge_pc_cold)
    );

    // Links that deliver every bit one bit late, 5.85 ns and 6.25 ns from d
    // to rxout, so rxout moves after the capture edge that should take it
    sagrel_link_model #(
        .far_delay_ns(3.77),
        .rx_delay_ns(2.08)
    ) link_late (
        .d(link_d),
        .rc_en(1'b1),
        .rxout(rxout_late),
        .far_p(far_p_late),
        .far_n(far_n_late),
        .charge_pc(charge_pc_late)
    );

    sagrel_link_model #(
        .far_delay_ns(4.17),
        .rx_delay_ns(2.08)
    ) link_later (
        .d(link_d),
        .rc_en(1'b1),
        .rxout(rxout_later),
        .far_p(far_p_later),
        .far_n(far_n_later),
        .charge_pc(charge_pc_later)
    );

    always_comb begin
        case (link_delay)
            COLD: rxout = rxout_cold;
            ONE_BIT_LATE: rxout = rxout_late;
            ONE_BIT_LATER: rxout = rxout_later;
            default: rxout = rxout_typical;
        endcase
    end

    always #2.5 clk = ~clk;

    // Garbage sources, x^31 + x^28 + 1. The link input changes on the
    // rising edge like tx_data, the receive side on the falling edge so
    // that it never moves on the capture edge.
    always @(posedge clk) garbage_d_state <= {garbage_d_state[29:0], garbage_d_state[30] ^ garbage_d_state[27]};
    always @(negedge clk) garbage_rx_state <= {garbage_rx_state[29:0], garbage_rx_state[30] ^ garbage_rx_state[27]};

    assign garbage_d = garbage_d_state[0];
    assign garbage_rx = garbage_rx_state[0];
    assign link_d = garbage_drive ? garbage_d : tx_data;

    always_comb begin
        case (receive_mode)
            STUCK_LOW: rx_data = 1'b0;
            STUCK_HIGH: rx_data = 1'b1;
            INVERTED: rx_data = !rxout;
            GARBAGE: rx_data = garbage_rx;
            default: rx_data = rxout;
        endcase
    end

    // Count one comparison and report it when it fails
    task automatic expect_true(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("selftest: FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Predict tx_data from the PRBS7 sequence and the accepted injects.
    // Values are read before the edge updates the logic.
    always @(posedge clk) begin
        if (!rst_n) begin
            reference = 7'h7f;
            inject_before = 1'b0;
            enabled_bits = 0;
        end else begin
            if (enable) begin
                expected_tx = (reference[6] ^ reference[5]) ^ (locked && inject && !inject_before);
                if (locked && inject && !inject_before) begin
                    accepted++;
                end
                reference = {reference[5:0], reference[6] ^ reference[5]};
                launch_pending = 1'b1;
                enabled_bits++;
            end
            inject_before = inject;
        end
    end

    // Check the outputs in the middle of every bit
    always @(negedge clk) begin
        if (reset_done && rst_n) begin
            expect_true((^{tx_data, locked, error_count}) !== 1'bx, "an output is unknown");
            expect_true(!(locked_before && !locked), "locked fell without a reset");
            expect_true(error_count >= count_before, "error_count went down without a reset");
            if (launch_pending) begin
                expect_true(tx_data === expected_tx, $sformatf("tx_data %b, expected %b", tx_data, expected_tx));
                launch_pending = 1'b0;
            end
            if (locked && lock_bit < 0) begin
                lock_bit = enabled_bits;
            end
        end
        locked_before = locked;
        count_before = error_count;
    end

    // Reset the logic and the bench, and check the reset values
    task automatic reset_all();
        @(negedge clk);
        rst_n = 1'b0;
        enable = 1'b0;
        inject = 1'b0;
        receive_mode = GOOD;
        garbage_drive = 1'b0;
        link_delay = TYPICAL;
        repeat (3) @(negedge clk);
        expect_true(locked === 1'b0, "locked is not 0 in reset");
        expect_true(error_count === 8'd0, "error_count is not 0 in reset");
        expect_true(tx_data === 1'b0, "tx_data is not 0 in reset");
        rst_n = 1'b1;
        reset_done = 1'b1;
        launch_pending = 1'b0;
        accepted = 0;
        lock_bit = -1;
        locked_before = 1'b0;
        count_before = 8'd0;
    endtask

    task automatic run_bits(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Raise inject for a number of clocks
    task automatic pulse_inject(input int width);
        @(negedge clk);
        inject = 1'b1;
        repeat (width) @(negedge clk);
        inject = 1'b0;
    endtask

    task automatic expect_good_lock(input string name);
        expect_true(locked === 1'b1, {name, ": not locked"});
        expect_true(lock_bit >= 32 && lock_bit <= LOCK_WINDOW,
            $sformatf("%s: locked after %0d bits of enable", name, lock_bit));
    endtask

    task automatic expect_failed_part(input string name);
        expect_true(error_count === 8'hff, $sformatf("%s: error_count %0d, expected 255", name, error_count));
        expect_true(locked === 1'b0, {name, ": locked"});
    endtask

    // Cases
    task automatic good_link();
        $display("selftest: good link");
        reset_all();
        enable = 1'b1;
        run_bits(300);
        expect_good_lock("good link");
        expect_true(error_count === 8'd0, $sformatf("good link: error_count %0d", error_count));
    endtask

    task automatic cold_link();
        $display("selftest: good link at the cold corner's delay");
        reset_all();
        link_delay = COLD;
        enable = 1'b1;
        run_bits(100);
        expect_good_lock("cold link");
        pulse_inject(1);
        run_bits(200);
        expect_true(error_count === 8'd1, $sformatf("cold link: error_count %0d, expected 1", error_count));
    endtask

    task automatic one_inject();
        $display("selftest: one inject, then one request held for five clocks");
        reset_all();
        enable = 1'b1;
        run_bits(100);
        expect_good_lock("one inject");
        pulse_inject(1);
        run_bits(10);
        expect_true(error_count === 8'd1, $sformatf("one inject: error_count %0d, expected 1", error_count));
        pulse_inject(5);
        run_bits(10);
        expect_true(error_count === 8'd2, $sformatf("held inject: error_count %0d, expected 2", error_count));
        expect_true(accepted == 2, $sformatf("held inject: %0d bits flipped, expected 2", accepted));
    endtask

    task automatic many_injects();
        int expected;
        $display("selftest: 300 injects");
        reset_all();
        enable = 1'b1;
        run_bits(100);
        expect_good_lock("300 injects");
        for (int request = 1; request <= 300; request++) begin
            pulse_inject(1);
            run_bits(3);
            expected = request < 255 ? request : 255;
            expect_true(error_count == expected,
                $sformatf("inject %0d: error_count %0d, expected %0d", request, error_count, expected));
        end
        run_bits(20);
        expect_true(error_count === 8'hff, $sformatf("300 injects: error_count %0d, expected 255", error_count));
    endtask

    task automatic broken_receiver(input int mode, input string name);
        $display("selftest: rxout %s", name);
        reset_all();
        receive_mode = mode;
        enable = 1'b1;
        run_bits(LOCK_WINDOW + 6);
        expect_true(error_count === 8'hff,
            $sformatf("rxout %s: error_count %0d at %0d bits, expected 255", name, error_count, enabled_bits));
        run_bits(300);
        expect_failed_part({"rxout ", name});
    endtask

    task automatic garbage_first();
        $display("selftest: 100 garbage bits on the link, then PRBS7");
        reset_all();
        garbage_drive = 1'b1;
        run_bits(100);
        expect_true(locked === 1'b0, "garbage: locked on garbage");
        garbage_drive = 1'b0;
        enable = 1'b1;
        run_bits(300);
        expect_good_lock("garbage");
        expect_true(error_count === 8'd0, $sformatf("garbage: error_count %0d", error_count));
    endtask

    task automatic inject_before_lock();
        $display("selftest: inject before lock");
        reset_all();
        enable = 1'b1;
        repeat (6) begin
            pulse_inject(1);
            run_bits(1);
        end
        expect_true(locked === 1'b0, "inject before lock: locked before the requests ended");
        pulse_inject(60);
        run_bits(200);
        expect_good_lock("inject before lock");
        expect_true(accepted == 0, $sformatf("inject before lock: %0d bits flipped", accepted));
        expect_true(error_count === 8'd0, $sformatf("inject before lock: error_count %0d", error_count));
    endtask

    task automatic late_receiver();
        $display("selftest: receiver starts 20 us late");
        reset_all();
        receive_mode = GARBAGE;
        enable = 1'b1;
        run_bits(LOCK_WINDOW + 6);
        expect_true(error_count === 8'hff,
            $sformatf("late receiver: error_count %0d at %0d bits, expected 255", error_count, enabled_bits));
        run_bits(LATE_START_BITS - LOCK_WINDOW - 6);
        expect_true(locked === 1'b0, "late receiver: locked on garbage");
        receive_mode = GOOD;
        run_bits(300);
        expect_true(locked === 1'b1, "late receiver: no lock once the receiver works");
        expect_true(error_count === 8'hff, $sformatf("late receiver: error_count %0d, expected 255", error_count));
    endtask

    task automatic idle_gap();
        $display("selftest: errors after an idle gap");
        reset_all();
        enable = 1'b1;
        run_bits(100);
        expect_good_lock("idle gap");
        enable = 1'b0;
        run_bits(200);
        expect_true(error_count === 8'd0, $sformatf("idle gap: error_count %0d during the gap", error_count));
        enable = 1'b1;
        run_bits(50);
        expect_true(error_count === 8'd0, $sformatf("idle gap: error_count %0d after the gap", error_count));
        repeat (3) begin
            pulse_inject(1);
            run_bits(4);
        end
        run_bits(10);
        expect_true(error_count === 8'd3, $sformatf("idle gap: error_count %0d, expected 3", error_count));
    endtask

    task automatic dies_after_lock();
        $display("selftest: rxout sticks low after lock");
        reset_all();
        enable = 1'b1;
        run_bits(100);
        expect_good_lock("dies after lock");
        receive_mode = STUCK_LOW;
        run_bits(600);
        expect_true(error_count === 8'hff, $sformatf("dies after lock: error_count %0d, expected 255", error_count));
        expect_true(locked === 1'b1, "dies after lock: lock lost");
    endtask

    // Run the tester procedure on a link whose bits all arrive one bit late
    task automatic late_link(input int delay, input string name);
        $display("selftest: every bit one bit late, %s from d to rxout", name);
        reset_all();
        link_delay = delay;
        enable = 1'b1;
        run_bits(INJECT_BIT);
        pulse_inject(1);
        run_bits(READ_BIT - INJECT_BIT - 1);
        expect_true(!(locked === 1'b1 && error_count === 8'd1),
            $sformatf("late link %s: passes with locked 1 and error_count 1", name));
        expect_failed_part({"late link ", name});
    endtask

    initial begin
        // Wait as the tester does after both supplies reach 90%
        $display("selftest: waiting 500 ns for the link to start");
        #500;
        good_link();
        cold_link();
        one_inject();
        many_injects();
        broken_receiver(STUCK_LOW, "stuck at 0");
        broken_receiver(STUCK_HIGH, "stuck at 1");
        broken_receiver(INVERTED, "inverted");
        garbage_first();
        inject_before_lock();
        late_receiver();
        idle_gap();
        dies_after_lock();
        late_link(ONE_BIT_LATE, "5.85 ns");
        late_link(ONE_BIT_LATER, "6.25 ns");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
