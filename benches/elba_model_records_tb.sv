// Long records of the model with elba_cal: transfer, noise and calibration statistics

`timescale 1ns / 1ps

// Model parameters, as the model bench prints them
`define ELBA_RECORD_PARAMETERS \
    parameter real GAIN_8 = 8.0, \
    parameter real GAIN_16 = 16.0, \
    parameter real GAIN_32 = 32.0, \
    parameter real GAIN_64 = 64.0, \
    parameter real OFFSET = 0.0, \
    parameter real WEIGHT_0 = 125e-6, \
    parameter real WEIGHT_1 = 250e-6, \
    parameter real WEIGHT_2 = 500e-6, \
    parameter real WEIGHT_3 = 1e-3, \
    parameter real WEIGHT_4 = 2e-3, \
    parameter real WEIGHT_5 = 4e-3, \
    parameter real WEIGHT_6 = 8e-3, \
    parameter real HALF = 62.5e-6, \
    parameter real RESIDUAL = 0.0, \
    parameter real NOISE_WHITE = 8e-9, \
    parameter real NOISE_CORNER = 1e3, \
    parameter real NOISE_STEP = 100e-9

`define ELBA_RECORD_MODEL(offset_value, noise_white, seed_value) \
    elba_model #( \
        .GAIN_8(GAIN_8), .GAIN_16(GAIN_16), .GAIN_32(GAIN_32), .GAIN_64(GAIN_64), \
        .OFFSET(offset_value), \
        .WEIGHT_0(WEIGHT_0), .WEIGHT_1(WEIGHT_1), .WEIGHT_2(WEIGHT_2), .WEIGHT_3(WEIGHT_3), \
        .WEIGHT_4(WEIGHT_4), .WEIGHT_5(WEIGHT_5), .WEIGHT_6(WEIGHT_6), .HALF(HALF), \
        .RESIDUAL(RESIDUAL), .NOISE_WHITE(noise_white), .NOISE_CORNER(NOISE_CORNER), \
        .NOISE_STEP(NOISE_STEP), .SEED(seed_value))

`define ELBA_RECORD_CLOCK \
    localparam real PERIOD = 5000.0; \
    localparam real REFERENCE = 0.9; \
    logic clk = 1'b0; \
    always #(PERIOD / 2) clk = ~clk;

// Transfer over the input range at each gain, after one calibration, with the noise off
module elba_model_linearity_tb #(`ELBA_RECORD_PARAMETERS, parameter integer POINTS = 65);

    `ELBA_RECORD_CLOCK

    logic       en = 1'b0;
    logic       cal;
    logic       ready;
    logic       sign_n;
    logic [1:0] gain = 2'b11;
    logic [6:0] trim;
    real        vin = 0.0;
    real        out;
    real        full_scale;

    `ELBA_RECORD_MODEL(OFFSET, 0.0, 1) model (
        .vin(vin), .vref(REFERENCE), .gain(gain), .en(en), .cal(cal), .trim(trim), .out(out), .sign_n(sign_n));

    elba_cal search (.clk(clk), .en(en), .sign_n(sign_n), .cal(cal), .trim(trim), .ready(ready));

    initial begin
        #(2 * PERIOD + PERIOD / 5) en = 1'b1;
        repeat (13) @(posedge clk);
        #1 if (ready !== 1'b1) $fatal(1, "READY did not rise");
        $display("code = %0d", trim);

        // Full scale is 0.512 V at the output, 64 mV at gain 8
        for (int select = 0; select < 4; select++) begin
            gain = select;
            full_scale = 0.512 / (8 << select);
            for (int point = 0; point < POINTS; point++) begin
                vin = full_scale * point / (POINTS - 1);
                #1 $display("transfer %0d %.9e %.9e", 8 << select, vin, out - REFERENCE);
            end
        end
        $finish;
    end

endmodule

// Input-referred noise at gain 64 after calibration, one sample each NOISE_STEP into a file
module elba_model_noise_tb #(`ELBA_RECORD_PARAMETERS, parameter real RECORD = 0.2, parameter integer SEED = 7);

    `ELBA_RECORD_CLOCK

    logic       en = 1'b0;
    logic       cal;
    logic       ready;
    logic       sign_n;
    logic [6:0] trim;
    real        out;
    integer     record_file;
    string      path = "noise.txt";

    `ELBA_RECORD_MODEL(OFFSET, NOISE_WHITE, SEED) model (
        .vin(0.0), .vref(REFERENCE), .gain(2'b11), .en(en), .cal(cal), .trim(trim), .out(out), .sign_n(sign_n));

    elba_cal search (.clk(clk), .en(en), .sign_n(sign_n), .cal(cal), .trim(trim), .ready(ready));

    initial begin
        void'($value$plusargs("record=%s", path));
        record_file = $fopen(path, "w");
        if (record_file == 0) $fatal(1, "cannot write %s", path);

        #(2 * PERIOD + PERIOD / 5) en = 1'b1;
        repeat (13) @(posedge clk);
        #1 if (ready !== 1'b1) $fatal(1, "READY did not rise");
        $display("code = %0d", trim);

        // Clock edges fall on noise updates, so sampling half a step after one reads every held value once
        @(posedge clk);
        #(NOISE_STEP * 0.5e9);
        for (longint sample = 0; sample < $rtoi(RECORD / NOISE_STEP); sample++) begin
            $fdisplay(record_file, "%.6e", (out - REFERENCE) / GAIN_64);
            #(NOISE_STEP * 1e9);
        end
        $fclose(record_file);
        $display("samples = %0d", $rtoi(RECORD / NOISE_STEP));
        $finish;
    end

endmodule

// Calibration at many planted offsets, each model with its own noise seed, repeated RUNS times
module elba_model_calibration_tb #(`ELBA_RECORD_PARAMETERS, parameter integer PLANTS = 200, parameter integer RUNS = 10,
                                   parameter real SPAN = 7e-3, parameter integer PLANT_SEED = 4099,
                                   parameter real AVERAGE = 20e-6);

    `ELBA_RECORD_CLOCK

    // Uniform over +-SPAN from a fixed-seed LCG
    function automatic real planted_offset(input integer index);
        integer state;
        state = PLANT_SEED;
        for (int k = 0; k <= index; k++) state = (state * 1103515245 + 12345) & 32'h7fffffff;
        return SPAN * (2.0 * $itor(state % 1000000) / 1000000.0 - 1.0);
    endfunction

    logic                en = 1'b0;
    real                 sums[PLANTS];
    logic [7*PLANTS-1:0] codes;
    logic [PLANTS-1:0]   ready_all;
    event                sample_now;

    for (genvar i = 0; i < PLANTS; i++) begin : plant
        localparam real PLANTED = planted_offset(i);

        logic       cal;
        logic       ready;
        logic       sign_n;
        logic [6:0] trim;
        real        out;

        `ELBA_RECORD_MODEL(OFFSET + PLANTED, NOISE_WHITE, 1000 + i) model (
            .vin(0.0), .vref(REFERENCE), .gain(2'b11), .en(en), .cal(cal), .trim(trim), .out(out), .sign_n(sign_n));

        elba_cal search (.clk(clk), .en(en), .sign_n(sign_n), .cal(cal), .trim(trim), .ready(ready));

        assign ready_all[i] = ready;
        assign codes[7*i +: 7] = trim;

        always @(sample_now) sums[i] += (out - REFERENCE) / GAIN_64;

        initial $display("plant %0d %.9e", i, OFFSET + PLANTED);
    end

    integer samples;

    initial begin
        for (int run = 0; run < RUNS; run++) begin
            en = 1'b0;
            repeat (2) @(posedge clk);
            #(PERIOD / 5) en = 1'b1;
            repeat (13) @(posedge clk);
            #1 if (ready_all !== '1) $fatal(1, "READY did not rise in run %0d", run);

            // Mean of the input-referred output over AVERAGE, a sample each NOISE_STEP
            foreach (sums[i]) sums[i] = 0.0;
            samples = $rtoi(AVERAGE / NOISE_STEP);
            #(NOISE_STEP * 0.5e9);
            repeat (samples) begin
                -> sample_now;
                #(NOISE_STEP * 1e9);
            end
            for (int i = 0; i < PLANTS; i++)
                $display("calibration %0d %0d %0d %.9e", run, i, codes[7*i +: 7], sums[i] / samples);
        end
        $finish;
    end

endmodule
