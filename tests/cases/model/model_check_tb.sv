// Link model check bench
`timescale 1ns/1ps

module model_check_tb;

    logic d, rc_en, rxout;
    real far_p, far_n, near_p, near_n, charge_pc;
    real width;
    string name;

    sagrel_link_model #(
`include "model_check.svh"
    ) dut (
        .d(d), .rc_en(rc_en), .rxout(rxout), .far_p(far_p), .far_n(far_n),
        .charge_pc(charge_pc), .near_p(near_p), .near_n(near_n)
    );

    always @(rxout)
        if ($realtime > 0)
            $display("rxout %b at %.4f", rxout, $realtime);

    // print the charge just after the model's grid point
    task automatic show;
        #0.001;
        $display("charge %.6f at %.4f far %.6f %.6f", charge_pc, $realtime, far_p, far_n);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name) || !$value$plusargs("rc_en=%b", rc_en))
            $fatal(1, "model_check_tb: +case=NAME +rc_en=0|1 are needed");
        d = 0;
        // a rising and a falling edge, each settled
        if (name == "edges") begin
            #10 d = 1;
            #50 show;
            #0.999 d = 0;
            #49 show;
        end

        // one pulse on d of +width ns
        else if (name == "pulse") begin
            if (!$value$plusargs("width=%f", width))
                $fatal(1, "model_check_tb: +width=NS is needed");
            #10 d = 1;
            #(width) d = 0;
            #50 show;
        end

        // no edge at all
        else if (name == "idle") begin
            #100 show;
        end

        else
            $fatal(1, "model_check_tb: no case %s", name);
        $finish;
    end

endmodule
