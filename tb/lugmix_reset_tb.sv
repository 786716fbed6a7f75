// Power-up and reset test of lugmix_ctrl in Icarus

`timescale 1ns / 1ps

module lugmix_reset_tb;

    localparam real PERIOD_NS   = 50.0;
    localparam real POWER_UP_NS = 2000.0;
    localparam int  WAIT_CYCLES = 12;
    localparam int  SHOWN = 20;

    // Every tester pin starts unknown, as it is before the supply is up.
    logic       clk;
    logic       test_en;
    logic [5:0] trim;
    logic       dec;
    logic [5:0] d, code;
    logic       done;
    real        injected_mv = 17.3;
    real        offset_mv;

    bit    checking = 1'b0;
    bit    clock_running = 1'b0;
    int    unknown_outputs = 0;
    int    failures = 0;
    int    decisions = 0;
    int    searches = 0;

    lugmix_ctrl control (
        .CLK     (clk),
        .TEST_EN (test_en),
        .DEC     (dec),
        .TRIM    (trim),
        .D       (d),
        .CODE    (code),
        .DONE    (done)
    );

    lugmix_offset dac (
        .d           (d),
        .test_en     (test_en),
        .injected_mv (injected_mv),
        .offset_mv   (offset_mv)
    );

    lugmix_comparator comparator (
        .clk      (clk),
        .test_en  (test_en),
        .input_mv (offset_mv),
        .dec      (dec)
    );

    always begin
        wait (clock_running);
        #(PERIOD_NS / 2.0) clk = ~clk;
    end

    // X and Z on the outputs, sampled every quarter ns and at every change
    function automatic int unknown_bits(input logic [12:0] bits);
        int count;
        count = 0;
        foreach (bits[i])
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic count_unknown();
        int count;
        count = unknown_bits({d, code, done});
        if (count > 0) begin
            if (unknown_outputs < SHOWN)
                $display("UNKNOWN at %0.2f ns: D = %b, CODE = %b, DONE = %b", $realtime, d, code, done);
            unknown_outputs += count;
        end
    endtask

    always #0.25
        if (checking)
            count_unknown();

    always @(d, code, done)
        if (checking)
            #0 count_unknown();

    // comparator decisions in test mode, and DONE before the sixth
    always @(negedge clk)
        if (test_en === 1'b1)
            decisions++;

    always @(posedge done)
        if (checking && decisions < 6) begin
            $display("EARLY at %0.2f ns: DONE after %0d decisions", $realtime, decisions);
            unknown_outputs++;
        end

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    // a search to DONE, then the result on TRIM and TEST_EN low
    task automatic finish_search();
        int waited;
        searches++;
        waited = 0;
        while (done !== 1'b1 && waited < WAIT_CYCLES) begin
            @(posedge clk);
            #0.01;
            waited++;
        end
        if (done !== 1'b1) begin
            fail($sformatf("no DONE within %0d cycles", WAIT_CYCLES));
        end else begin
            if (code !== 6'd24)
                fail($sformatf("CODE = %b, not 011000, for %0.1f mV", code, injected_mv));
            trim = code;
        end
        #(PERIOD_NS / 5.0);
        test_en = 1'b0;
        #1;
        if (d !== trim || done !== 1'b0 || code !== 6'b100000)
            fail($sformatf("after TEST_EN low: D = %b, TRIM = %b, CODE = %b, DONE = %b", d, trim, code, done));
        decisions = 0;
    endtask

    initial begin
        // supply up: TEST_EN and TRIM settle first, then CLK
        #1;
        test_en = 1'b0;
        trim = 6'b010110;
        #1;
        if ($test$plusargs("clk_low")) begin
            clk = 1'b0;
        end else if ($test$plusargs("clk_high")) begin
            clk = 1'b1;
        end else if ($test$plusargs("clk_running")) begin
            clk = 1'b0;
            clock_running = 1'b1;
        end else begin
            $display("reset test: no +clk_low, +clk_high or +clk_running");
            $finish;
        end
        #1;
        checking = 1'b1;

        // CLK still, or running, through power-up
        #(POWER_UP_NS);
        decisions = 0;

        // TEST_EN on the first CLK edge, or between edges
        if (clock_running) begin
            @(posedge clk);
            #13.7;
            test_en = 1'b1;
        end else begin
            test_en = 1'b1;
            clk = ~clk;
            clock_running = 1'b1;
        end
        finish_search();

        // TEST_EN again on a CLK edge
        #(3.0 * PERIOD_NS);
        @(negedge clk);
        test_en = 1'b1;
        finish_search();

        checking = 1'b0;
        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test complete");
        $finish;
    end

    initial begin
        #(POWER_UP_NS + 100.0 * PERIOD_NS);
        $display("reset test: cycle limit reached");
        $finish;
    end

endmodule
