// Self-checking testbench of sar_cal

module sar_cal_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 50.0;
    localparam int  DONE_CYCLE = 20;
    localparam int  HOLD_CYCLES = 8;
    localparam int  MAX_TARGETS = 256;
    localparam int  REPORTED_FAILURES = 40;

    // Operating point at tt, from the verification record outside CI, section
    // Rounding of the found code (make rounding-sweep), and the comparator
    // offset sigma of the comparator row
    localparam real STEP_MV = 99.72;
    localparam real DIVISION = 0.902;
    localparam real OFFSET_MV = 0.88;
    localparam real COMPARE_DELAY = 2.0;

    typedef enum {CMP_MODEL, CMP_HIGH, CMP_LOW} cmp_mode_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       man = 1'b0;
    logic [4:0] man_code = '0;
    logic       cmp;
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

    // Replica step gain against code, half off
    real gain [0:31];
    int  known_code [9];
    real known_gain [9];

    // Fill the gain table from the figures of the rounding sweep (codes 14 to
    // 20) and the trim span rows (code 0 at 0.817 and code 31 at 1.375 of
    // code 17 with half on), linear in between
    initial begin
        known_code = '{0, 14, 15, 16, 17, 18, 19, 20, 31};
        known_gain = '{0.817 * 2.3492, 2.2215, 2.2558, 2.2918, 2.3305,
                       2.3718, 2.4162, 2.4632, 1.375 * 2.3492};
        for (int point = 0; point < 8; point++)
            for (int c = known_code[point]; c <= known_code[point + 1]; c++)
                gain[c] = known_gain[point] + (known_gain[point + 1] - known_gain[point])
                          * real'(c - known_code[point]) / real'(known_code[point + 1] - known_code[point]);
    end

    function automatic real replica_gain(input logic [4:0] trim, input logic add_half);
        int  upper;
        real lsb;
        upper = trim == 5'd31 ? 31 : int'(trim) + 1;
        lsb = trim == 5'd31 ? gain[31] - gain[30] : gain[upper] - gain[trim];
        return add_half ? gain[trim] + 0.5 * lsb : gain[trim];
    endfunction

    // Replica output, sampler and comparator
    real       threshold_mv = 209.41;
    cmp_mode_t cmp_mode = CMP_MODEL;
    logic      cmp_invert = 1'b0;
    logic      cmp_model = 1'b0;
    real       replica_mv;
    real       held_mv = 0.0;
    logic      decision;

    always @(code or half or step)
        replica_mv = replica_gain(code, half) * (step ? STEP_MV / 2.0 : -STEP_MV / 2.0);

    always @(zero or replica_mv)
        if (zero)
            held_mv = replica_mv;

    always @(posedge strobe) begin
        decision = DIVISION * (replica_mv - held_mv) + OFFSET_MV > threshold_mv;
        #(COMPARE_DELAY);
        cmp_model = decision;
    end

    assign cmp = cmp_invert ^ (cmp_mode == CMP_HIGH ? 1'b1 : cmp_mode == CMP_LOW ? 1'b0 : cmp_model);

    // Count and report checks
    int    checks = 0;
    int    failures = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
        end
    endtask

    task automatic check_levels(input string where, input logic [4:0] want_code,
                                input logic want_half, input logic want_zero,
                                input logic want_step, input logic want_done);
        check(code === want_code, $sformatf("%s: code %0d, expected %0d", where, code, want_code));
        check(half === want_half, $sformatf("%s: half %b, expected %b", where, half, want_half));
        check(zero === want_zero, $sformatf("%s: zero %b, expected %b", where, zero, want_zero));
        check(step === want_step, $sformatf("%s: step %b, expected %b", where, step, want_step));
        check(done === want_done, $sformatf("%s: done %b, expected %b", where, done, want_done));
    endtask

    task automatic check_strobe(input string where, input logic want);
        check(strobe === want, $sformatf("%s: strobe %b, expected %b", where, strobe, want));
    endtask

    task automatic check_reset_levels(input string where);
        check_levels(where, 5'd0, 1'b0, 1'b1, 1'b0, 1'b0);
        check_strobe(where, 1'b0);
    endtask

    task automatic check_man_levels(input string where);
        check_levels(where, man_code, 1'b1, 1'b1, 1'b0, 1'b0);
    endtask

    // Hold rst_n low for two cycles, checking the outputs at every edge
    task automatic apply_reset();
        rst_n = 1'b0;
        cmp_invert = 1'b0;
        #1;
        check_reset_levels("reset asserted");
        repeat (2) begin
            @(posedge clk);
            #(PERIOD / 4);
            check_reset_levels("in reset after rising edge");
            @(negedge clk);
            #(PERIOD / 4);
            check_reset_levels("in reset after falling edge");
        end
    endtask

    // Follow one calibration from the release of rst_n or man, which must
    // come just after a falling edge. Stop after cycle stop_cycle (0: run
    // through the hold cycles), after its falling edge when stop_late is set.
    task automatic follow(input int stop_cycle, input bit stop_late,
                          output logic [4:0] found, output int done_cycle);
        logic [4:0] kept = '0;
        logic [4:0] trial = '0;
        logic       decision;
        int         last;
        int         phase;

        done_cycle = 0;
        found = 'x;
        last = stop_cycle > 0 ? stop_cycle : DONE_CYCLE + HOLD_CYCLES;
        for (int n = 1; n <= last; n++) begin
            @(posedge clk);
            decision = cmp;

            // Take the decision of the trial that ends at this edge
            if (n >= 8 && n <= DONE_CYCLE && (n - 5) % 3 == 0 && !decision)
                kept = trial;
            if (n >= 5 && n < DONE_CYCLE && (n - 5) % 3 == 0)
                trial = kept | (5'b10000 >> ((n - 5) / 3));
            phase = (n - 5) % 3;

            // Check the levels of cycle n against the sequence
            #(PERIOD / 4);
            if (n < 5) begin
                check_levels($sformatf("wait cycle %0d", n), 5'd0, 1'b0, 1'b1, 1'b0, 1'b0);
                check_strobe($sformatf("wait cycle %0d, first half", n), 1'b0);
            end else if (n < DONE_CYCLE) begin
                check_levels($sformatf("trial cycle %0d (bit %0d, phase %0d)", n, 4 - (n - 5) / 3, phase),
                             trial, 1'b0, phase == 0, phase == 2, 1'b0);
                check_strobe($sformatf("trial cycle %0d, first half", n), phase == 0 && n > 5);
            end else begin
                check_levels($sformatf("final cycle %0d", n), kept, 1'b1, 1'b1, 1'b0, 1'b1);
                check_strobe($sformatf("final cycle %0d, first half", n), n == DONE_CYCLE);
            end
            if (done === 1'b1 && done_cycle == 0)
                done_cycle = n;
            if (n == DONE_CYCLE)
                found = code;

            // Move cmp once the code is final, which must change nothing
            if (n == DONE_CYCLE)
                cmp_invert = 1'b1;
            if (n == stop_cycle && !stop_late)
                return;

            @(negedge clk);
            #(PERIOD / 4);
            check_strobe($sformatf("cycle %0d, second half", n), n >= 5 && n < DONE_CYCLE && phase == 2);
            if (n == stop_cycle)
                return;
        end
        check(done_cycle == DONE_CYCLE, $sformatf("done rose in cycle %0d, expected %0d", done_cycle, DONE_CYCLE));
    endtask

    task automatic release_reset();
        @(negedge clk);
        #5;
        rst_n = 1'b1;
    endtask

    task automatic calibrate_and_check(input logic [4:0] expected);
        logic [4:0] found;
        int         done_cycle;
        follow(0, 1'b0, found, done_cycle);
        check(found === expected, $sformatf("found code %0d, expected %0d", found, expected));
    endtask

    // Calibrate once from reset against one threshold
    task automatic run_target(input real threshold, input logic [4:0] expected);
        threshold_mv = threshold;
        cmp_mode = CMP_MODEL;
        apply_reset();
        release_reset();
        calibrate_and_check(expected);
    endtask

    // Calibrate from reset against one threshold and follow it up to cycle stop_cycle
    task automatic start_and_follow(input int stop_cycle, input bit stop_late, input real threshold);
        logic [4:0] found;
        int         done_cycle;
        threshold_mv = threshold;
        cmp_mode = CMP_MODEL;
        apply_reset();
        release_reset();
        follow(stop_cycle, stop_late, found, done_cycle);
    endtask

    // Assert rst_n in cycle stop_cycle, then calibrate again
    task automatic run_reset_midway(input int stop_cycle, input bit stop_late,
                                    input real threshold, input logic [4:0] expected);
        start_and_follow(stop_cycle, stop_late, threshold);
        #3;
        apply_reset();
        release_reset();
        calibrate_and_check(expected);
    endtask

    // Raise man in cycle stop_cycle, move man_code, lower man and calibrate again
    task automatic run_man_midway(input int stop_cycle, input bit stop_late,
                                  input real threshold, input logic [4:0] expected);
        start_and_follow(stop_cycle, stop_late, threshold);

        #3;
        man_code = 5'b10110;
        man = 1'b1;
        #1;
        check_man_levels("man raised");

        // Move man_code between edges, where only a combinational path can follow
        for (int turn = 0; turn < 4; turn++) begin
            @(negedge clk);
            #(PERIOD / 4);
            check_man_levels($sformatf("man high, turn %0d after falling edge", turn));
            check_strobe($sformatf("man high, turn %0d after falling edge", turn), 1'b0);
            man_code = 5'(7 * turn + 3);
            #1;
            check_man_levels($sformatf("man_code moved, turn %0d", turn));
            @(posedge clk);
            #(PERIOD / 4);
            check_man_levels($sformatf("man high, turn %0d after rising edge", turn));
            check_strobe($sformatf("man high, turn %0d after rising edge", turn), 1'b0);
        end

        cmp_invert = 1'b0;
        @(negedge clk);
        #5;
        man = 1'b0;
        calibrate_and_check(expected);
    endtask

    // Calibrate with cmp held at one level throughout
    task automatic run_cmp_held(input cmp_mode_t mode, input logic [4:0] expected);
        cmp_mode = mode;
        apply_reset();
        release_reset();
        calibrate_and_check(expected);
        cmp_mode = CMP_MODEL;
    endtask

    real        target_mv [MAX_TARGETS];
    logic [4:0] target_code [MAX_TARGETS];
    int         target_count = 0;

    // Read the target list named by +targets=
    task automatic read_targets();
        string path;
        string line;
        int    file;
        real   threshold;
        int    expected;
        if (!$value$plusargs("targets=%s", path))
            $fatal(1, "no target list: give +targets=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the target list %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#")
                continue;
            if ($sscanf(line, "%f %d", threshold, expected) != 2 || expected < 0 || expected > 31)
                $fatal(1, "bad line in %s: %s", path, line);
            if (target_count == MAX_TARGETS)
                $fatal(1, "more than %0d targets in %s", MAX_TARGETS, path);
            target_mv[target_count] = threshold;
            target_code[target_count] = 5'(expected);
            target_count++;
        end
        $fclose(file);
        if (target_count == 0)
            $fatal(1, "no targets in %s", path);
        $display("read %0d targets from %s", target_count, path);
    endtask

    int middle;
    int reported;

    initial begin
        read_targets();
        #1;
        middle = target_count / 2;

        // Run every target of the list
        for (int index = 0; index < target_count; index++) begin
            case_name = $sformatf("target %0.3f mV", target_mv[index]);
            run_target(target_mv[index], target_code[index]);
        end
        $display("targets: %0d run, %0d checks, %0d failures", target_count, checks, failures);
        reported = failures;

        // Hold cmp at each level
        case_name = "cmp held high";
        run_cmp_held(CMP_HIGH, 5'd0);
        case_name = "cmp held low";
        run_cmp_held(CMP_LOW, 5'd31);
        $display("cmp held: %0d failures", failures - reported);
        reported = failures;

        // Reset in the wait, in a trial, while strobe is high and after done
        case_name = "reset in wait";
        run_reset_midway(2, 1'b0, target_mv[middle], target_code[middle]);
        case_name = "reset in trial";
        run_reset_midway(9, 1'b0, target_mv[middle], target_code[middle]);
        case_name = "reset with strobe high";
        run_reset_midway(13, 1'b1, target_mv[middle + 1], target_code[middle + 1]);
        case_name = "reset in last decision";
        run_reset_midway(19, 1'b1, target_mv[middle + 2], target_code[middle + 2]);
        case_name = "reset after done";
        run_reset_midway(23, 1'b0, target_mv[middle + 3], target_code[middle + 3]);
        $display("reset midway: %0d failures", failures - reported);
        reported = failures;

        // Raise man in the wait, in a trial, while strobe is high and after done
        case_name = "man in wait";
        run_man_midway(3, 1'b0, target_mv[middle], target_code[middle]);
        case_name = "man in trial";
        run_man_midway(10, 1'b0, target_mv[middle + 1], target_code[middle + 1]);
        case_name = "man with strobe high";
        run_man_midway(16, 1'b1, target_mv[middle + 2], target_code[middle + 2]);
        case_name = "man after done";
        run_man_midway(22, 1'b0, target_mv[middle + 3], target_code[middle + 3]);
        $display("man midway: %0d failures", failures - reported);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
