// Reset test of sar_cal

module sar_cal_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 50.0;
    localparam int  CYCLES = 40;
    localparam int  OUTPUTS = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       man = 1'b0;
    logic [4:0] man_code = 5'b01101;
    logic [4:0] code;
    logic       half;
    logic       step;
    logic       zero;
    logic       strobe;
    logic       done;

    sar_cal dut (
        .clk, .rst_n, .cmp, .man, .man_code,
        .code, .half, .step, .zero, .strobe, .done
    );

    always #(PERIOD / 2) clk = ~clk;

    // Answer each strobe with the other level
    always @(posedge strobe)
        #2 cmp = ~cmp;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    int                 samples = 0;
    int                 unknown_outputs;
    bit                 done_seen = 1'b0;

    assign outputs = {code, half, step, zero, strobe, done};

    // Mark every output line that reads X or Z at a sample
    task automatic sample();
        for (int line = 0; line < OUTPUTS; line++)
            if ($isunknown(outputs[line]))
                unknown[line] = 1'b1;
        if (done === 1'b1)
            done_seen = 1'b1;
        samples++;
    endtask

    task automatic sample_cycles(input int count);
        for (int cycle = 0; cycle < count; cycle++) begin
            @(posedge clk);
            #1;
            sample();
            @(negedge clk);
            #1;
            sample();
        end
    endtask

    initial begin
        // Assert rst_n from power-up, with every register unknown
        #1;
        rst_n = 1'b0;
        #1;
        sample();
        sample_cycles(3);
        #4;
        rst_n = 1'b1;
        $display("reset released at %0.1f ns", $realtime);

        // Sample at both edges through the calibration and after it
        sample_cycles(CYCLES);

        // Raise man for a few cycles, moving man_code, and lower it again
        man = 1'b1;
        #1;
        sample();
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(posedge clk);
            #1;
            sample();
            man_code = man_code + 5'd9;
            #1;
            sample();
            @(negedge clk);
            #1;
            sample();
        end
        man = 1'b0;
        sample_cycles(CYCLES);

        // Assert rst_n again in the middle of a calibration
        rst_n = 1'b0;
        #1;
        sample();
        sample_cycles(2);
        #4;
        rst_n = 1'b1;
        sample_cycles(12);
        #7;
        rst_n = 1'b0;
        #1;
        sample();
        sample_cycles(2);
        #4;
        rst_n = 1'b1;
        sample_cycles(CYCLES);

        unknown_outputs = 0;
        for (int line = 0; line < OUTPUTS; line++)
            if (unknown[line])
                unknown_outputs++;
        $display("samples = %0d", samples);
        $display("done_seen = %0d", done_seen);
        $display("unknown lines (code[4:0], half, step, zero, strobe, done) = %b", unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
