// Output offset against the DAC code, and the comparator that reads it

`timescale 1ns / 1ps

// The DAC steers each bit of 2^k units, plus one fixed unit, to either load, so
// the correction is (2*D - 64) units and one code step is two units. In test mode
// one more unit is sunk from OUTP, which lowers the output by half a step while the
// comparator decides and lets the search end on the nearest code. Bit errors are in
// units; the step at a carry into bit k is 2 + 2*e_k - 2*sum(e_j, j < k) units.
// The default step is from a trim run at tt. Over the corners the dac rows span 1.94
// to 2.33 mV.
module lugmix_offset #(
    parameter real STEP_MV      = 2.07,
    parameter real BIT3_ERROR   = 0.0,
    parameter real BIT4_ERROR   = 0.0,
    parameter real BIT5_ERROR   = 0.0
) (
    input  logic [5:0] d,
    input  logic       test_en,
    input  real        injected_mv,
    output real        offset_mv
);

    real bit_error [6];

    initial begin
        bit_error[0] = 0.0;
        bit_error[1] = 0.0;
        bit_error[2] = 0.0;
        bit_error[3] = BIT3_ERROR;
        bit_error[4] = BIT4_ERROR;
        bit_error[5] = BIT5_ERROR;
    end

    // V_os + STEP/2 * (sum(+-(2^k + e_k)) - 1 - test unit)
    function automatic real offset_at(input logic [5:0] code, input logic test);
        real units;
        units = -1.0;
        for (int k = 0; k < 6; k++)
            units += (code[k] ? 1.0 : -1.0) * ((2.0 ** k) + bit_error[k]);
        if (test)
            units -= 1.0;
        return injected_mv + STEP_MV / 2.0 * units;
    endfunction

    always @(d, test_en, injected_mv)
        offset_mv = offset_at(d, test_en);

endmodule

// PMOS-input StrongARM with its SR latch. It evaluates at the CLK fall and holds
// the decision through the high half. DEC goes unknown whenever the input moved
// within SETTLE_NS of the fall (four time constants of the load, 3 to 4 ns each),
// and while TEST_EN is low, so a controller that takes a stale or unsettled
// decision shows it.
module lugmix_comparator #(
    parameter real OFFSET_MV   = 0.0,
    parameter real DECISION_NS = 6.0,
    parameter real SETTLE_NS   = 16.0
) (
    input  logic clk,
    input  logic test_en,
    input  real  input_mv,
    output logic dec
);

    realtime moved_at;

    initial moved_at = 0.0;

    always @(input_mv)
        moved_at = $realtime;

    always @(negedge test_en)
        dec <= 1'bx;

    always @(negedge clk) begin
        if (test_en !== 1'b1)
            dec <= 1'bx;
        else if ($realtime - moved_at < SETTLE_NS)
            dec <= #(DECISION_NS) 1'bx;
        else
            dec <= #(DECISION_NS) (input_mv + OFFSET_MV > 0.0);
    end

endmodule
