`timescale 1ns/1ps
// Dead link: the receiver output never leaves 0
module sagrel_link_model #(
    parameter real far_delay_ns = 1.86,
    parameter real rx_delay_ns = 0.60
) (
    input  logic d,
    input  logic rc_en,
    output logic rxout,
    output real  far_p,
    output real  far_n,
    output real  charge_pc
);
    assign rxout = 1'b0;
    initial begin
        far_p = 0.0;
        far_n = 0.0;
        charge_pc = 0.0;
    end
endmodule
