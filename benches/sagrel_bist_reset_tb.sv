`timescale 1ns/1ps
// Self-test reset bench

module sagrel_bist_reset_tb;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       inject = 1'b0;
    logic       tx_data;
    logic       rx_data;
    logic       locked;
    logic [7:0] error_count;

    real        far_p;
    real        far_n;
    real        charge_pc;

    logic [9:0] unknown_seen = 10'd0;
    int         samples = 0;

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
        .d(tx_data),
        .rc_en(1'b1),
        .rxout(rx_data),
        .far_p(far_p),
        .far_n(far_n),
        .charge_pc(charge_pc)
    );

    always #2.5 if (clock_running) clk = ~clk;

    // Note every output bit that is x or z
    task automatic sample(input string phase);
        logic [9:0] outputs;
        outputs = {tx_data, locked, error_count};
        samples++;
        for (int index = 0; index < 10; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown_seen[index]) begin
                    $display("reset: output bit %0d is %b %s", index, outputs[index], phase);
                end
                unknown_seen[index] = 1'b1;
            end
        end
    endtask

    task automatic sample_bits(input int count, input string phase);
        repeat (count) begin
            @(negedge clk);
            sample(phase);
        end
    endtask

    initial begin
        // Assert reset with the clock stopped, so only an asynchronous
        // reset can clear the outputs.
        $display("reset: reset asserted with the clock stopped");
        #1 rst_n = 1'b0;
        #1 sample("in reset before any clock edge");

        $display("reset: clock started in reset");
        #3 clock_running = 1'b1;
        sample_bits(4, "in reset with the clock running");

        $display("reset: released with enable low");
        rst_n = 1'b1;
        sample_bits(20, "after release with enable low");

        $display("reset: self-test running");
        enable = 1'b1;
        sample_bits(100, "while the self-test runs");
        inject = 1'b1;
        sample_bits(1, "while the self-test runs");
        inject = 1'b0;
        sample_bits(20, "while the self-test runs");

        // Reset again between clock edges, in the middle of a run
        $display("reset: reset asserted during a run");
        #1 rst_n = 1'b0;
        #0.5 sample("just after reset during a run");
        sample_bits(3, "in reset during a run");
        rst_n = 1'b1;
        sample_bits(20, "after the second release");

        $display("reset: %0d samples of 10 outputs", samples);
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
