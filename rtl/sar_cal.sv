// Calibration sequencer

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       man,
    input  logic [4:0] man_code,
    output logic [4:0] code,
    output logic       half,
    output logic       step,
    output logic       zero,
    output logic       strobe,
    output logic       done
);

    typedef enum logic [1:0] {WAIT, TRIAL, FINAL} state_t;

    localparam logic [2:0] WAIT_CYCLES = 3'd4;

    state_t     state;
    logic [2:0] wait_count;
    logic [2:0] bit_index;
    logic [1:0] phase;
    logic [4:0] found;
    logic       deciding;

    assign deciding = state == TRIAL && phase == 2'd2;

    // Step through wait, five trials and the final cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= '0;
            bit_index  <= 3'd4;
            phase      <= '0;
            found      <= '0;
        end else if (man) begin
            state      <= WAIT;
            wait_count <= '0;
            bit_index  <= 3'd4;
            phase      <= '0;
            found      <= '0;
        end else begin
            case (state)
                WAIT: begin
                    if (wait_count == WAIT_CYCLES) begin
                        state     <= TRIAL;
                        found[4]  <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 3'd1;
                    end
                end
                TRIAL: begin
                    if (phase != 2'd2) begin
                        phase <= phase + 2'd1;
                    end else begin
                        // Clear the bit when the trial gain is too high
                        if (cmp)
                            found[bit_index] <= 1'b0;
                        phase <= '0;
                        if (bit_index == 3'd0) begin
                            state <= FINAL;
                        end else begin
                            bit_index               <= bit_index - 3'd1;
                            found[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end
                default: state <= FINAL;
            endcase
        end
    end

    // Fire the comparator on the falling edge of the third cycle
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= deciding && !man;
    end

    // Drive the analog side
    assign done = !man && state == FINAL;
    assign half = man || state == FINAL;
    assign code = man ? man_code : found;
    assign zero = !(state == TRIAL && phase != 2'd0) || man;
    assign step = deciding && !man;

endmodule
