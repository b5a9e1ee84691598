// Reset test of elba_cal from power-up: no reset pin, only EN held low

`timescale 1ns / 1ps

module elba_cal_reset_tb;

    localparam integer STARTS = 4;
    localparam real PERIOD = 5000.0;

    // Power-up cases: EN low from time 0 or falling from unknown at 1 us, each with and without a clock
    logic [STARTS-1:0] clk = '0;
    logic [STARTS-1:0] en;
    logic [STARTS-1:0] clock_running;
    logic [STARTS-1:0] enable_seen_low = '0;
    integer            unknowns = 0;
    integer            checks = 0;

    function automatic integer unknown_bits(input logic [8:0] outputs);
        integer count = 0;
        for (int k = 0; k < 9; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    for (genvar i = 0; i < STARTS; i++) begin : start
        logic       sign_n;
        logic       cal;
        logic       ready;
        logic [6:0] trim;
        real        out;

        always #(PERIOD / 2) if (clock_running[i]) clk[i] = ~clk[i];

        elba_model #(.OFFSET(1e-3 * (i + 1)), .NOISE_STEP(1e-6), .SEED(i + 101)) model (
            .vin   (0.0),
            .vref  (0.9),
            .gain  (2'b11),
            .en    (en[i]),
            .cal   (cal),
            .trim  (trim),
            .out   (out),
            .sign_n(sign_n)
        );

        elba_cal search (
            .clk   (clk[i]),
            .en    (en[i]),
            .sign_n(sign_n),
            .cal   (cal),
            .trim  (trim),
            .ready (ready)
        );

        // Checked a picosecond after EN falls or an output moves, and every 500 ns
        task automatic check();
            integer count;
            if (!enable_seen_low[i]) return;
            count = unknown_bits({cal, trim, ready});
            checks++;
            if (count > 0) begin
                unknowns += count;
                $display("unknown output of start %0d at %t: cal=%b trim=%b ready=%b", i, $time, cal, trim, ready);
            end
        endtask

        always @(en[i]) if (en[i] === 1'b0) begin
            enable_seen_low[i] = 1'b1;
            #0.001 check();
        end

        always @(cal, trim, ready) #0.001 check();

        always #500 check();
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        en[0] = 1'b0;
        en[1] = 1'b0;
        clock_running = 4'b1010;

        #1000 en[2] = 1'b0;
        en[3] = 1'b0;

        // Every start with a clock, EN low for 4 cycles, then a search and a pulse
        #(20 * PERIOD) clock_running = '1;
        #(4 * PERIOD) en = '1;
        #(15 * PERIOD) en = '0;
        #(PERIOD / 3) en = '1;
        #(6 * PERIOD) en = '0;
        #(3 * PERIOD) en = '1;
        #(15 * PERIOD);

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
