`timescale 1ns/1ps
// Link model with a syntax error
module sagrel_link_model (
    input  logic d,
    input  logic rc_en,
    output logic rxout
    output real  far_p
);
endmodule
