// lugmix_ctrl with the production tester's write-back, for ngspice d_cosim

`timescale 1ps / 1ps

module lugmix_tester_cosim (
    input  logic [3:0]  inputs,
    output logic [18:0] outputs
);

    // inputs:  CLK, TEST_EN, DEC, STEP
    // outputs: D[5:0], CODE[5:0], DONE, TRIM[5:0]
    logic       clk, test_en, dec, step;
    logic [5:0] d, code, trim, latched;
    logic       done;

    assign {clk, test_en, dec, step} = inputs;
    assign outputs = {d, code, done, trim};

    // The tester latches CODE when DONE rises and drives it back on TRIM. STEP
    // asks for the code above, so a bench can place the zero crossing.
    initial latched = 6'b100000;

    always @(posedge done)
        latched <= code;

    assign trim = latched + {5'b0, step};

    lugmix_ctrl control (
        .CLK     (clk),
        .TEST_EN (test_en),
        .DEC     (dec),
        .TRIM    (trim),
        .D       (d),
        .CODE    (code),
        .DONE    (done)
    );

endmodule
