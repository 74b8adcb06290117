// Lookup table of sar_cal at rest

// Prints sar_cal's outputs for every input vector, with the sequencer in its
// reset state, as the table_values string of an ngspice d_genlut. Index bit i
// is the i-th node of the instance's input list (clk first), and output k
// occupies entries k*512 to k*512+511 (code4 first, done last).
module sar_cal_table;

    logic       clk, rst_n, cmp, man;
    logic [4:0] man_code;
    logic [4:0] code;
    logic       half, step, zero, strobe, done;
    logic [9:0] outputs [512];
    string      table_text;

    sar_cal dut (.*);

    initial begin
        for (int index = 0; index < 512; index++) begin
            // Reset with the clock already at its value, so no edge is seen
            rst_n = 1'b0;
            clk   = index[0];
            #1;
            rst_n    = index[1];
            cmp      = index[2];
            man      = index[3];
            man_code = {index[4], index[5], index[6], index[7], index[8]};
            #1;
            outputs[index] = {code, half, step, zero, strobe, done};
        end

        // Print output-major, code4 first
        table_text = "";
        for (int output_bit = 9; output_bit >= 0; output_bit--)
            for (int index = 0; index < 512; index++)
                table_text = {table_text, outputs[index][output_bit] ? "1" : "0"};
        $display("%s", table_text);
        $finish;
    end

endmodule
