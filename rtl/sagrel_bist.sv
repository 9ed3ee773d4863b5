// SAGREL PRBS7 loopback self-test
`timescale 1ns/1ps

module sagrel_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       inject,
    output logic       tx_data,
    input  logic       rx_data,
    output logic       locked,
    output logic [7:0] error_count
);

    localparam logic [6:0] SEED = 7'h7f;
    localparam int LOCK_MATCHES = 32;
    localparam int LOCK_WINDOW = 64;

    logic [6:0] generator;
    logic       generator_bit;
    logic       inject_previous;
    logic       inject_accepted;
    logic       launched;

    logic       sent;
    logic       rx_bit;
    logic       expected;
    logic       captured;
    logic [5:0] match_run;
    logic       hit;

    logic [6:0] enabled_bits;
    logic       late;

    // PRBS7 generator, x^7 + x^6 + 1
    assign generator_bit = generator[6] ^ generator[5];

    // Accept an inject request on its rising edge only, so a request held
    // for several clocks still flips exactly one bit.
    assign inject_accepted = enable && locked && inject && !inject_previous;

    // Launch one bit per clock while enabled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            generator <= SEED;
            tx_data <= 1'b0;
            sent <= 1'b0;
            launched <= 1'b0;
            inject_previous <= 1'b0;
        end else begin
            inject_previous <= inject;
            launched <= enable;
            if (enable) begin
                generator <= {generator[5:0], generator_bit};
                tx_data <= generator_bit ^ inject_accepted;
                sent <= generator_bit;
            end
        end
    end

    // Capture rx_data straight into a register at the port. The link
    // leaves only its own delay inside the bit, so no logic may sit ahead
    // of this register.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_bit <= 1'b0;
            expected <= 1'b0;
            captured <= 1'b0;
        end else begin
            rx_bit <= rx_data;
            expected <= sent;
            captured <= launched;
        end
    end

    // Judge each received bit against the bit launched one clock before its
    // capture edge, so a link that delivers its bits a whole bit late never
    // locks. The run of matches is extended only on a true hit, so that an
    // unknown rx_data in simulation clears it.
    assign hit = (rx_bit == expected);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            match_run <= 6'd0;
            locked <= 1'b0;
        end else if (!locked && captured) begin
            if (hit) begin
                if (match_run == 6'(LOCK_MATCHES - 1)) begin
                    locked <= 1'b1;
                end else begin
                    match_run <= match_run + 6'd1;
                end
            end else begin
                match_run <= 6'd0;
            end
        end
    end

    // Late lock, counted in bits launched since enable
    assign late = (enabled_bits == 7'(LOCK_WINDOW)) && !locked;

    // Count enabled bits up to the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled_bits <= 7'd0;
        end else if (enable && enabled_bits != 7'(LOCK_WINDOW)) begin
            enabled_bits <= enabled_bits + 7'd1;
        end
    end

    // Error count, saturating at 255
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_count <= 8'd0;
        end else if (late) begin
            error_count <= 8'hff;
        end else if (locked && captured && rx_bit != expected && error_count != 8'hff) begin
            error_count <= error_count + 8'd1;
        end
    end

endmodule
