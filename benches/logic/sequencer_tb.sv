`timescale 1ps / 1ps

module sequencer_tb;

    localparam int HALF = 1152;
    localparam int CHIPS = 16;
    localparam int PERIOD = 4 * CHIPS;
    localparam int REPORTED = 20;

    logic       lo_clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       run = 1'b1;
    logic [1:0] code_sel = 2'd0;
    logic       test_en = 1'b0;
    logic [1:0] path_sel = 2'd0;
    wire        code;
    wire  [4:1] sel;
    wire        buf_en;

    sequencer dut (
        .lo_clk(lo_clk),
        .run(run),
        .code_sel(code_sel),
        .test_en(test_en),
        .path_sel(path_sel),
        .code(code),
        .sel(sel),
        .buf_en(buf_en)
    );

    logic [0:CHIPS-1] vectors [0:3];

    int checks = 0;
    int failures = 0;
    logic [5:0] unknown_bits = '0;
    int first_falls [0:3];

    // lo_clk
    // A cleared clock_on ends the cycle under way, so the clock always stops low, and the first
    // rise comes half a period after clock_on is set.
    always begin
        wait (clock_on);
        #HALF lo_clk = 1'b1;
        #HALF lo_clk = 1'b0;
    end

    // reporting
    task automatic fail(input string what);
        failures += 1;
        if (failures <= REPORTED)
            $display("FAIL %0t ps: %s", $time, what);
        if (failures == REPORTED + 1)
            $display("further failures are counted and not printed");
    endtask

    task automatic expect_bit(input logic actual, input logic expected, input string what);
        checks += 1;
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    task automatic expect_decode(input string when);
        logic [4:1] expected_sel;
        logic       expected_buf;

        expected_sel = 4'b0000;
        expected_buf = test_en === 1'b1 && run === 1'b1;
        if (expected_buf)
            expected_sel[path_sel + 1] = 1'b1;

        checks += 1;
        if (sel !== expected_sel || buf_en !== expected_buf)
            fail($sformatf("%s: sel %b buf_en %b with run %b test_en %b path_sel %0d, expected sel %b buf_en %b",
                           when, sel, buf_en, run, test_en, path_sel, expected_sel, expected_buf));
    endtask

    task automatic expect_reset_values(input string when);
        expect_bit(code, 1'b1, {"code ", when});
        expect_decode(when);
    endtask

    // reference of the chip timing
    // The chip counter steps on the 2nd rise after run rises and on every 4th rise after it, and the
    // code flop takes the counter's chip one rise later. Chip n is therefore at the code pin from
    // rise 4n-1 (chip 0 from reset) and starts at the bridge two rises later. test_en clears the
    // counter but not the prescaler, so after test_en falls the count restarts on the same grid.
    int         rises = 0;
    int         counter = 0;
    int         pin_chip = 0;
    int         pin_select = 0;
    logic       expected_code = 1'b1;
    bit         scoring = 1'b0;

    always @(posedge lo_clk or negedge run) begin
        if (!run) begin
            rises = 0;
            counter = 0;
            pin_chip = 0;
            expected_code = 1'b1;
        end else begin
            rises += 1;
            pin_chip = counter;
            pin_select = code_sel;
            expected_code = vectors[code_sel][counter];
            if (test_en)
                counter = 0;
            else if (rises % 4 == 2)
                counter = (counter + 1) % CHIPS;
        end
    end

    // every cycle, three quarters into it
    always @(negedge lo_clk) begin
        #(HALF / 2);
        if (scoring) begin
            expect_bit(code, expected_code,
                       $sformatf("code at rise %0d (chip %0d of code_sel %0d)", rises, pin_chip, pin_select));
            expect_decode("decode");
        end
    end

    // code comes from its flop through one inverter, so it may change only at a rise or in reset
    int last_rise = -1;

    always @(posedge lo_clk)
        last_rise = $time;

    always @(code)
        if (scoring && run === 1'b1 && $time != last_rise)
            fail($sformatf("code changed to %b away from a lo_clk rise", code));

    // stepping
    // Every task returns at a fall of lo_clk, where the inputs may change.
    task automatic cycle(input int count = 1);
        repeat (count) begin
            @(posedge lo_clk);
            @(negedge lo_clk);
        end
    endtask

    task automatic sleep(input int cycles, input bit stop_clock);
        run = 1'b0;
        #1;
        expect_reset_values("as run falls");
        if (stop_clock) begin
            clock_on = 1'b0;
            #(2 * HALF * cycles);
        end else begin
            cycle(cycles);
        end
        expect_reset_values("in reset");
    endtask

    // Like clockgen, a stopped clock is started only after run has risen.
    task automatic wake();
        run = 1'b1;
        if (!clock_on) begin
            #(HALF / 2);
            clock_on = 1'b1;
        end
    endtask

    // code after every rise from a wake, against the code vectors
    task automatic follow(input int count, output int first_fall);
        first_fall = 0;
        for (int k = 1; k <= count; k++) begin
            cycle();
            if (rises != k)
                fail($sformatf("the bench counted rise %0d as %0d", k, rises));
            expect_bit(code, vectors[code_sel][((k + 1) / 4) % CHIPS],
                       $sformatf("code at rise %0d after the wake (code_sel %0d)", k, code_sel));
            if (code === 1'b0 && first_fall == 0)
                first_fall = k;
        end
    endtask

    function automatic string output_name(input int b);
        if (b == 5)
            return "code";
        if (b == 0)
            return "buf_en";
        return $sformatf("sel[%0d]", b);
    endfunction

    // reset test
    // run starts high so that its fall is an edge, with the clock running on flops that hold X.
    task automatic note_unknowns();
        logic [5:0] outputs;

        outputs = {code, sel, buf_en};
        for (int b = 0; b < 6; b++)
            if ($isunknown(outputs[b]))
                unknown_bits[b] = 1'b1;
    endtask

    task automatic reset_test();
        cycle(8);
        run = 1'b0;
        #1;
        scoring = 1'b1;
        note_unknowns();

        test_en = 1'b1;
        for (int k = 0; k < 8; k++) begin
            path_sel = k % 4;
            cycle();
            note_unknowns();
        end
        test_en = 1'b0;
        path_sel = 2'd0;

        // a new code_sel at every rise, so that every sign flop reaches the pin
        run = 1'b1;
        for (int k = 0; k < 2 * PERIOD; k++) begin
            code_sel = k % 4;
            cycle();
            note_unknowns();
        end
        code_sel = 2'd0;

        for (int b = 0; b < 6; b++)
            if (unknown_bits[b])
                $display("FAIL unknown after reset: %s", output_name(b));
    endtask

    // every code over whole periods
    task automatic code_periods(input int select);
        int first_fall;

        sleep(4, 1'b1);
        code_sel = select;
        wake();
        follow(2 * PERIOD + 8, first_fall);
        first_falls[select] = first_fall;
    endtask

    // test mode: code held at chip 0 for every code_sel, then the restart
    task automatic test_mode(input int select, input int entry, input int exit_phase);
        int held;

        sleep(4, 1'b0);
        code_sel = select;
        wake();
        cycle(entry);

        test_en = 1'b1;
        cycle();
        for (int step = 0; step < 16; step++) begin
            code_sel = step % 4;
            path_sel = (step / 4 + select) % 4;
            cycle();
            expect_bit(code, 1'b1, $sformatf("code in test mode (code_sel %0d)", code_sel));
            expect_decode("test mode");
        end
        code_sel = select;

        held = 0;
        while (rises % 4 != exit_phase || held < 2) begin
            cycle();
            held += 1;
            expect_bit(code, 1'b1, $sformatf("code in test mode (code_sel %0d)", code_sel));
        end
        test_en = 1'b0;
        cycle(2 * PERIOD + 4);
    endtask

    // decode of path_sel, with the clock stopped
    task automatic decode();
        sleep(2, 1'b1);
        for (int state = 0; state < 16; state++) begin
            run = state[3];
            test_en = state[2];
            path_sel = state[1:0];
            #(HALF / 4);
            expect_decode("static decode");
        end
        test_en = 1'b0;
        path_sel = 2'd0;
        #(HALF / 4);
    endtask

    // run falls in the middle of a code period and rises again
    task automatic run_drop(input int select, input int drop, input int offset, input bit stop_clock, input bit in_test);
        int first_fall;

        sleep(4, 1'b1);
        code_sel = select;
        path_sel = 2'd2;
        wake();
        cycle(drop);
        test_en = in_test;

        @(posedge lo_clk);
        #offset;
        sleep(6, stop_clock);

        test_en = 1'b0;
        wake();
        follow(2 * PERIOD + 8, first_fall);
        checks += 1;
        if (first_fall != first_falls[select])
            fail($sformatf("after the second wake code_sel %0d first falls at rise %0d, after the first at %0d",
                           select, first_fall, first_falls[select]));
    endtask

    initial begin
        #100_000_000;
        $fatal(1, "the bench ran past 100 us");
    end

    initial begin
        string vector_file;

        if (!$value$plusargs("vectors=%s", vector_file))
            $fatal(1, "no +vectors=FILE");
        $readmemb(vector_file, vectors);
        foreach (vectors[row])
            if ($isunknown(vectors[row]))
                $fatal(1, "code vector %0d of %s is missing or unreadable", row, vector_file);

        reset_test();

        for (int select = 0; select < 4; select++)
            code_periods(select);
        checks += 1;
        if (first_falls[1] != 3)
            fail($sformatf("code_sel 1 first falls at rise %0d after the wake, expected 3", first_falls[1]));

        for (int select = 0; select < 4; select++)
            for (int phase = 0; phase < 4; phase++)
                test_mode(select, 9 + 13 * phase + 5 * select, phase);

        decode();

        // run falls after a rise of each phase of the prescaler
        run_drop(1, 36, 300, 1'b1, 1'b0);
        run_drop(2, 29, 1700, 1'b0, 1'b0);
        run_drop(0, 46, 900, 1'b0, 1'b1);
        run_drop(1, 23, 100, 1'b1, 1'b1);

        $display("summary: checks = %0d failures = %0d reset_unknowns = %0d", checks, failures, $countones(unknown_bits));
        $finish;
    end

endmodule
