// Self-checking bench of lugmix_ctrl around the offset and comparator model

`timescale 1ns / 1ps

module lugmix_logic_tb #(
    parameter real STEP_MV        = 2.07,
    parameter real BIT3_ERROR     = 0.0,
    parameter real BIT4_ERROR     = 0.0,
    parameter real BIT5_ERROR     = 0.0,
    parameter real COMP_OFFSET_MV = 0.0,
    parameter real DECISION_NS    = 6.0
);

    localparam real PERIOD_NS  = 50.0;
    localparam int  MAX_CYCLES = 8;
    localparam int  WAIT_CYCLES = 12;
    localparam int  SHOWN = 20;

    logic       clk = 1'b0;
    logic       test_en = 1'b0;
    logic [5:0] trim = 6'b100000;
    logic       dec;
    logic [5:0] d, code;
    logic       done;
    real        injected_mv = 0.0;
    real        offset_mv;

    int      failures = 0;
    int      searches = 0;
    real     worst_cycles = 0.0;
    real     worst_residual_mv = 0.0;
    realtime done_at;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge done)
        done_at = $realtime;

    lugmix_ctrl control (
        .CLK     (clk),
        .TEST_EN (test_en),
        .DEC     (dec),
        .TRIM    (trim),
        .D       (d),
        .CODE    (code),
        .DONE    (done)
    );

    lugmix_offset #(
        .STEP_MV    (STEP_MV),
        .BIT3_ERROR (BIT3_ERROR),
        .BIT4_ERROR (BIT4_ERROR),
        .BIT5_ERROR (BIT5_ERROR)
    ) dac (
        .d           (d),
        .test_en     (test_en),
        .injected_mv (injected_mv),
        .offset_mv   (offset_mv)
    );

    lugmix_comparator #(
        .OFFSET_MV   (COMP_OFFSET_MV),
        .DECISION_NS (DECISION_NS)
    ) comparator (
        .clk      (clk),
        .test_en  (test_en),
        .input_mv (offset_mv),
        .dec      (dec)
    );

    // TEST_EN phases after a rising CLK edge, in ns, crowding both edges
    real phases [$] = '{0.1, 0.2, 0.5, 3.0, 7.0, 12.5, 18.0, 24.5, 24.8, 24.9,
                        25.1, 25.2, 25.5, 31.0, 37.5, 44.0, 49.5, 49.8, 49.9};

    // Icarus 13 reads $isunknown of a concatenation as 1, so reduce instead
    function automatic bit unknown(input logic [12:0] bits);
        return (^bits) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // code nearest to zero offset once written back
    function automatic int best_code();
        int best;
        best = 0;
        for (int c = 1; c < 64; c++)
            if (magnitude(dac.offset_at(c, 1'b0)) < magnitude(dac.offset_at(best, 1'b0)))
                best = c;
        return best;
    endfunction

    // D on the TRIM pins
    task automatic check_trim_path(input string when);
        #1;
        if (d !== trim)
            fail($sformatf("%s: D = %b with TRIM = %b and TEST_EN low", when, d, trim));
        if (code !== 6'b100000 || done !== 1'b0)
            fail($sformatf("%s: CODE = %b, DONE = %b out of test mode", when, code, done));
    endtask

    // TEST_EN raised at a phase after a rising edge
    task automatic enter_test_mode(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
        test_en = 1'b1;
        #0.01;
        if (d !== 6'b100000 || code !== 6'b100000 || done !== 1'b0)
            fail($sformatf("entry: D = %b, CODE = %b, DONE = %b", d, code, done));
    endtask

    // one search, write-back and exit
    task automatic search(input real offset, input real phase_ns);
        realtime started;
        real     cycles;
        int      best;
        int      waited;
        searches++;
        injected_mv = offset;
        enter_test_mode(phase_ns);
        started = $realtime;

        waited = 0;
        while (done !== 1'b1 && waited < WAIT_CYCLES) begin
            @(posedge clk);
            #0.01;
            waited++;
            if (unknown({d, code, done}))
                fail($sformatf("unknown output in search: D = %b, CODE = %b, DONE = %b", d, code, done));
            if (d !== code)
                fail($sformatf("D = %b differs from CODE = %b in test mode", d, code));
        end
        if (done !== 1'b1) begin
            fail($sformatf("no DONE within %0d cycles at %0.3f mV", WAIT_CYCLES, offset));
            test_en = 1'b0;
            #1;
            return;
        end

        cycles = (done_at - started) / PERIOD_NS;
        if (cycles > worst_cycles)
            worst_cycles = cycles;
        if (cycles > MAX_CYCLES)
            fail($sformatf("DONE %0.3f cycles after TEST_EN (phase %0.1f ns)", cycles, phase_ns));

        best = best_code();
        if (code > best + 1 || code + 1 < best)
            fail($sformatf("code %0d against best %0d at %0.3f mV", code, best, offset));

        // result held
        repeat (2) @(posedge clk);
        #0.01;
        if (done !== 1'b1 || d !== code)
            fail($sformatf("result not held: DONE = %b, D = %b, CODE = %b", done, d, code));

        // tester write-back
        trim = code;
        #(PERIOD_NS / 5.0);
        test_en = 1'b0;
        check_trim_path("write-back");
        if (best > 0 && best < 63 && magnitude(offset_mv) > worst_residual_mv)
            worst_residual_mv = magnitude(offset_mv);
        #(PERIOD_NS);
    endtask

    // TEST_EN dropped after a number of rising edges
    task automatic abort_search(input int edges, input real phase_ns);
        enter_test_mode(phase_ns);
        repeat (edges) @(posedge clk);
        #(phase_ns);
        test_en = 1'b0;
        #1;
        if (done !== 1'b0 || code !== 6'b100000 || d !== trim)
            fail($sformatf("drop after %0d edges: DONE = %b, CODE = %b, D = %b, TRIM = %b",
                           edges, done, code, d, trim));
        repeat (2) @(posedge clk);
        check_trim_path("after drop");
    endtask

    real range_mv;
    real sweep_step_mv;
    real offset;
    int  index;

    initial begin
        #(2.0 * PERIOD_NS + 1.0);

        // TRIM to D, every code
        for (int c = 0; c < 64; c++) begin
            trim = c;
            check_trim_path("TRIM sweep");
        end

        // injected offset swept across the DAC range and past both ends
        range_mv = 32.0 * STEP_MV;
        sweep_step_mv = 0.37 * STEP_MV;
        index = 0;
        for (offset = -range_mv - 4.0 * STEP_MV; offset <= range_mv + 4.0 * STEP_MV; offset += sweep_step_mv) begin
            search(offset, phases[index % phases.size()]);
            index++;
        end

        // TEST_EN phase over a whole period at the search bench's offsets
        for (real phase = 0.1; phase < PERIOD_NS; phase += 0.7) begin
            search(40.0, phase);
            search(-40.0, phase);
        end

        // TEST_EN dropped mid-search, then a full search from the same state
        for (int edges = 0; edges <= 8; edges++) begin
            trim = 6'b010110 ^ edges[5:0];
            abort_search(edges, phases[(3 * edges) % phases.size()]);
            search(13.0 - 3.1 * edges, phases[(5 * edges + 1) % phases.size()]);
        end

        $display("searches = %0d", searches);
        $display("worst_cycles = %0.4f", worst_cycles);
        $display("worst_residual_mv = %0.4f", worst_residual_mv);
        $display("failures = %0d", failures);
        $display("logic bench complete");
        $finish;
    end

    // count-bounded run: the sweep needs under 2,000 searches of 16 cycles
    initial begin
        #(2000.0 * 16.0 * PERIOD_NS);
        $display("logic bench: cycle limit reached");
        $finish;
    end

endmodule
