// sar_cal for ngspice d_cosim

module sar_cal_cosim (
    input  wire [8:0] inputs,
    output wire [9:0] outputs
);

    // Pack ports into one vector each, because vlnggen reorders separate ports
    sar_cal core (
        .clk      (inputs[8]),
        .rst_n    (inputs[7]),
        .cmp      (inputs[6]),
        .man      (inputs[5]),
        .man_code (inputs[4:0]),
        .code     (outputs[9:5]),
        .half     (outputs[4]),
        .step     (outputs[3]),
        .zero     (outputs[2]),
        .strobe   (outputs[1]),
        .done     (outputs[0])
    );

endmodule
