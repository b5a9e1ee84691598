// Self-checking testbench of elba_cal around the real-number model

`timescale 1ns / 1ps

module elba_cal_logic_tb;

    localparam integer PLANTS = 40;
    localparam integer PLANT_SEED = 20261;
    localparam real PERIOD = 5000.0;
    localparam real REFERENCE = 0.9;
    localparam real STEP = 125e-6;
    localparam real HALF = 62.5e-6;
    localparam real SPAN = 8.5e-3;

    // Planted offsets
    // The first six sit on the edges that matter: mid-scale, the 63/64 boundary half a step either
    // side, and beyond both ends of the range. The rest are uniform over +-SPAN from a fixed-seed LCG.
    function automatic real planted_offset(input integer index);
        integer state;
        state = PLANT_SEED;
        for (int k = 0; k <= index; k++) state = (state * 1103515245 + 12345) & 32'h7fffffff;
        case (index)
            0: return 0.0;
            1: return HALF;
            2: return -HALF;
            3: return 10e-3;
            4: return -10e-3;
            5: return STEP / 2.0 + 2e-6;
            default: return SPAN * (2.0 * $itor(state % 100000) / 100000.0 - 1.0);
        endcase
    endfunction

    // Code whose in-use offset lies nearest zero, from the same equation as the model
    function automatic integer ideal_code(input real offset);
        real best = 1.0;
        real error;
        integer code = 0;
        for (int candidate = 0; candidate < 128; candidate++) begin
            error = offset + STEP * (64 - candidate) - HALF;
            if (error < 0.0) error = -error;
            if (error < best) begin
                best = error;
                code = candidate;
            end
        end
        return code;
    endfunction

    logic                  clk = 1'b0;
    logic                  en;
    logic                  clock_running = 1'b0;
    logic [PLANTS-1:0]     cal_all;
    logic [PLANTS-1:0]     ready_all;
    logic [7*PLANTS-1:0]   trim_all;
    integer                ideal[PLANTS];
    real                   offset[PLANTS];
    integer                failures = 0;
    integer                unknowns = 0;
    logic                  reset_seen = 1'b0;

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // One model and one search for every planted offset, all on the same clock and enable
    for (genvar i = 0; i < PLANTS; i++) begin : plant
        localparam real OFFSET = planted_offset(i);

        logic       sign_n;
        logic       cal;
        logic       ready;
        logic [6:0] trim;
        real        out;

        // A 1 us noise step keeps the run short. The density stays NOISE_WHITE, only its band narrows.
        elba_model #(.OFFSET(OFFSET), .NOISE_STEP(1e-6), .SEED(i + 1)) model (
            .vin   (0.0),
            .vref  (REFERENCE),
            .gain  (2'b11),
            .en    (en),
            .cal   (cal),
            .trim  (trim),
            .out   (out),
            .sign_n(sign_n)
        );

        elba_cal search (
            .clk   (clk),
            .en    (en),
            .sign_n(sign_n),
            .cal   (cal),
            .trim  (trim),
            .ready (ready)
        );

        assign cal_all[i] = cal;
        assign ready_all[i] = ready;
        assign trim_all[7*i +: 7] = trim;

        initial begin
            offset[i] = OFFSET;
            ideal[i] = ideal_code(OFFSET);
        end
    end

    // Unknown outputs, from the first time EN is low
    always @(en) if (en === 1'b0) reset_seen = 1'b1;

    // Checked a picosecond later, after the nonblocking updates of the same edge
    always @(cal_all, ready_all, trim_all) begin
        #0.001;
        if (reset_seen && (^cal_all === 1'bx || ^ready_all === 1'bx || ^trim_all === 1'bx)) begin
            unknowns++;
            failures++;
            $display("FAIL unknown output at %t", $time);
        end
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %t", message, $time);
    endtask

    function automatic logic [6:0] trim_of(input integer index);
        return trim_all[7*index +: 7];
    endfunction

    task automatic expect_reset(input string message);
        for (int i = 0; i < PLANTS; i++)
            if (cal_all[i] !== 1'b1 || ready_all[i] !== 1'b0 || trim_of(i) !== 7'd64) begin
                fail($sformatf("%s: plant %0d has cal=%b trim=%0d ready=%b", message, i, cal_all[i], trim_of(i), ready_all[i]));
                return;
            end
    endtask

    task automatic expect_codes(input string message);
        integer code;
        for (int i = 0; i < PLANTS; i++) begin
            code = trim_of(i);
            if (^trim_of(i) === 1'bx || code > ideal[i] + 1 || code < ideal[i] - 1)
                fail($sformatf("%s: plant %0d (%0.1f uV) ends at code %0d, ideal %0d", message, i, 1e6 * offset[i], code, ideal[i]));
        end
    endtask

    // Raise EN a fifth of a period after an edge, unless it has just risen, then check every edge
    // up to and past READY. CAL falls at the eleventh edge and READY rises at the twelfth.
    task automatic search_and_check(input string message, input integer hold_cycles, input logic raise = 1'b1);
        if (raise) begin
            @(posedge clk);
            #(PERIOD / 5) en = 1'b1;
        end
        for (int edge_count = 1; edge_count <= 12 + hold_cycles; edge_count++) begin
            @(posedge clk);
            #1;
            if (ready_all !== {PLANTS{edge_count >= 12 ? 1'b1 : 1'b0}})
                fail($sformatf("%s: READY is %b after edge %0d", message, ready_all, edge_count));
            if (cal_all !== {PLANTS{edge_count >= 11 ? 1'b0 : 1'b1}})
                fail($sformatf("%s: CAL is %b after edge %0d", message, cal_all, edge_count));
            if (edge_count == 12) expect_codes(message);
        end
    endtask

    task automatic hold_low(input integer cycles);
        en = 1'b0;
        #1 expect_reset("reset as EN falls");
        repeat (cycles) @(posedge clk);
        #1 expect_reset("reset with EN low and a clock");
    endtask

    logic [7*PLANTS-1:0] held;

    initial begin
        $timeformat(-6, 3, " us", 0);

        // Reset with EN low, first with no clock
        #10 en = 1'b0;
        #10 expect_reset("reset with EN low and no clock");
        clock_running = 1'b1;
        hold_low(3);

        // Whole search, then READY and the code held for 20 cycles
        search_and_check("search", 0);
        held = trim_all;
        repeat (20) @(posedge clk);
        #1;
        if (ready_all !== '1 || cal_all !== '0 || trim_all !== held) fail("READY, CAL or code moved while EN stayed high");
        hold_low(2);

        // EN low for a fifth of a period inside each cycle up to READY, then a whole new search
        for (int pulse_edge = 1; pulse_edge <= 11; pulse_edge++) begin
            @(posedge clk);
            #(PERIOD / 5) en = 1'b1;
            repeat (pulse_edge) @(posedge clk);
            #(2 * PERIOD / 5) en = 1'b0;
            #1 expect_reset($sformatf("reset by a pulse after edge %0d", pulse_edge));
            #(PERIOD / 5 - 1) en = 1'b1;
            search_and_check($sformatf("search after a pulse after edge %0d", pulse_edge), 1, 1'b0);
            hold_low(1);
        end

        // EN high with no clock: the search must not start
        @(posedge clk);
        #(PERIOD / 5) clock_running = 1'b0;
        en = 1'b1;
        #(40 * PERIOD);
        if (ready_all !== '0 || cal_all !== '1 || trim_all !== {PLANTS{7'd64}}) fail("search moved with EN high and no clock");
        clock_running = 1'b1;
        hold_low(2);

        // Clock stopped after each edge of the search: READY stays low while it is stopped
        for (int stop_edge = 1; stop_edge <= 11; stop_edge++) begin
            @(posedge clk);
            #(PERIOD / 5) en = 1'b1;
            repeat (stop_edge) @(posedge clk);
            #(PERIOD / 5) clock_running = 1'b0;
            clk = 1'b0;
            held = trim_all;
            repeat (40) begin
                #(PERIOD);
                if (ready_all !== '0) fail($sformatf("READY with the clock stopped after edge %0d", stop_edge));
                if (trim_all !== held) fail($sformatf("code moved with the clock stopped after edge %0d", stop_edge));
            end

            // Restarted, the search goes on and READY comes at the twelfth edge
            clock_running = 1'b1;
            repeat (12 - stop_edge - 1) @(posedge clk);
            #1 if (ready_all !== '0) fail($sformatf("READY early after the clock stopped at edge %0d", stop_edge));
            @(posedge clk);
            #1 if (ready_all !== '1) fail($sformatf("READY late after the clock stopped at edge %0d", stop_edge));
            expect_codes($sformatf("code after the clock stopped at edge %0d", stop_edge));
            hold_low(1);
        end

        $display("plants = %0d", PLANTS);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    // Watchdog
    initial begin
        #(2000 * PERIOD);
        fail("watchdog: the sequence did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
