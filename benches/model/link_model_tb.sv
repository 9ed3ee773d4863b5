// SAGREL link model bench
`timescale 1ns/1ps

module link_model_tb;

    localparam real period_ns = 5.0;
    localparam real first_ns = 5.0;

    logic d, rc_en, rxout;
    real far_p, far_n, near_p, near_n, charge_pc;

    logic bits[$];
    string bits_path, record_path;
    integer bits_file, record_file, character, k;

    // The bench writes the parameter list of its corner into this file.
    sagrel_link_model #(
`include "model_parameters.svh"
    ) dut (
        .d(d), .rc_en(rc_en), .rxout(rxout), .far_p(far_p), .far_n(far_n),
        .charge_pc(charge_pc), .near_p(near_p), .near_n(near_n)
    );

    initial begin
        // read the options
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("record=%s", record_path)
                || !$value$plusargs("rc_en=%b", rc_en))
            $fatal(1, "link_model_tb: +bits=FILE +record=FILE +rc_en=0|1 are needed");

        // read the bits, skipping comment lines
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0)
            $fatal(1, "link_model_tb: cannot open %s", bits_path);
        character = $fgetc(bits_file);
        while (character != -1) begin
            if (character == "#") begin
                while (character != -1 && character != "\n")
                    character = $fgetc(bits_file);
            end else if (character == "0" || character == "1") begin
                bits.push_back(character == "1");
            end else if (character != "\n" && character != " " && character != "\r") begin
                $fatal(1, "link_model_tb: %s holds a character other than 0 and 1", bits_path);
            end
            character = $fgetc(bits_file);
        end
        $fclose(bits_file);
        if (bits.size() == 0)
            $fatal(1, "link_model_tb: %s holds no bits", bits_path);
        $display("link_model_tb: %0d bits from %s, rc_en %b", bits.size(), bits_path, rc_en);

        // The level before the record is its last bit, as the record is
        // one stretch of a periodic sequence.
        d = bits[bits.size() - 1];
        record_file = $fopen(record_path, "w");
        if (record_file == 0)
            $fatal(1, "link_model_tb: cannot write %s", record_path);
        $fdisplay(record_file, "# edge rxout charge_pc");

        // Launch bit k at edge k, with d crossing mid-supply 50 ps into its
        // 100 ps edge. Each edge is logged 1 ps late, after the model's grid
        // point at the same time.
        #(first_ns);
        for (k = 0; k <= bits.size(); k = k + 1) begin
            #0.001;
            $fdisplay(record_file, "%0d %b %.9f", k, rxout, charge_pc);
            #0.049;
            if (k < bits.size())
                d = bits[k];
            #(period_ns - 0.05);
        end
        $fclose(record_file);
        $display("link_model_tb: %0d edges written to %s", bits.size() + 1, record_path);
        $finish;
    end

endmodule
