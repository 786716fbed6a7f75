// Trim search controller for the lugmix offset DAC. While TEST_EN is high the
// controller runs a six-step binary search on the comparator decision DEC, from
// the MSB down, and raises DONE with the result held on CODE. TEST_EN low resets
// the search asynchronously and hands the DAC back to the static TRIM pins.

`timescale 1ps / 1ps

module lugmix_ctrl (
    input  logic       CLK,
    input  logic       TEST_EN,
    input  logic       DEC,
    input  logic [5:0] TRIM,
    output logic [5:0] D,
    output logic [5:0] CODE,
    output logic       DONE
);

    logic       enable_meta;
    logic       enable_sync;
    logic [5:0] trial;

    // TEST_EN synchroniser
    // The first flop takes the falling edge, so the search starts half a cycle
    // sooner and the worst TEST_EN phase still gives DONE within 7.5 cycles.
    always_ff @(negedge CLK or negedge TEST_EN)
        if (!TEST_EN) enable_meta <= 1'b0;
        else          enable_meta <= 1'b1;

    always_ff @(posedge CLK or negedge TEST_EN)
        if (!TEST_EN) enable_sync <= 1'b0;
        else          enable_sync <= enable_meta;

    // successive approximation
    always_ff @(posedge CLK or negedge TEST_EN)
        if (!TEST_EN) begin
            CODE  <= 6'b100000;
            trial <= 6'b100000;
            DONE  <= 1'b0;
        end else if (enable_sync && !DONE) begin
            CODE  <= (DEC ? CODE & ~trial : CODE) | (trial >> 1);
            trial <= trial >> 1;
            DONE  <= trial[0];
        end

    // The select is the raw pin, so the DAC takes CODE as soon as the tester asks.
    assign D = TEST_EN ? CODE : TRIM;

endmodule
