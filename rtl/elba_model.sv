// Real-number model of ELBA: in use OUT = REF + G_k (vin + noise - OFFSET - T(code)).
// The signs follow the transistors. With no drop the trim bench reads (OUT - REF)/G = -(OFFSET + T(code)),
// which rises with the code (-7.87 mV at code 0 to +7.88 mV at 127 at tt), so T(code) is WEIGHT_6 less
// the weights of the set bits, less HALF in use: T(64) = 0 in calibration and -HALF in use. A planted offset
// that raises the OTA's inverting gate (a positive plant in the comparator bench) adds to OFFSET.
// In calibration the inputs are shorted and sign_n = 1 (raise the code) while
// OFFSET + T(code) + RESIDUAL + noise > 0. OUT is then held at REF, where the transistors leave it near
// the rail because the force switches are open; nothing reads OUT before READY. RESIDUAL is the comparator bench's trip less its balance, so a
// positive RESIDUAL leaves the calibrated (OUT - REF)/G higher by as much.

`timescale 1ns / 1ps

module elba_model #(
    parameter real GAIN_8 = 8.0,
    parameter real GAIN_16 = 16.0,
    parameter real GAIN_32 = 32.0,
    parameter real GAIN_64 = 64.0,
    parameter real OFFSET = 0.0,
    parameter real WEIGHT_0 = 125e-6,
    parameter real WEIGHT_1 = 250e-6,
    parameter real WEIGHT_2 = 500e-6,
    parameter real WEIGHT_3 = 1e-3,
    parameter real WEIGHT_4 = 2e-3,
    parameter real WEIGHT_5 = 4e-3,
    parameter real WEIGHT_6 = 8e-3,
    parameter real HALF = 62.5e-6,
    parameter real RESIDUAL = 0.0,
    parameter real NOISE_WHITE = 8e-9,
    parameter real NOISE_CORNER = 1e3,
    parameter real NOISE_STEP = 100e-9,
    parameter integer SEED = 1
) (
    input  real        vin,
    input  real        vref,
    input  logic [1:0] gain,
    input  logic       en,
    input  logic       cal,
    input  logic [6:0] trim,
    output real        out,
    output logic       sign_n
);

    localparam real PI = 3.14159265358979;
    localparam real LN10 = 2.30258509299405;
    localparam integer DECADES = 6;
    localparam real LOWEST_POLE = 10.0;
    localparam integer NORMAL_SCALE = 1000000;

    // Noise sources
    // $dist_normal returns integers, so we draw with a standard deviation of 1e6 and scale back.
    // The 1/f part is one first-order source a decade, poles from 10 Hz to 1 MHz, each with the same
    // variance NOISE_WHITE^2 NOISE_CORNER ln 10. Their sum follows 1/f within about 6% between the poles.
    integer seed = SEED;
    real    noise = 0.0;
    real    white_sigma;
    real    flicker_sigma;
    real    flicker[DECADES];
    real    pole_decay[DECADES];

    function automatic real normal();
        return $itor($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
    endfunction

    function automatic real flicker_sum();
        real total = 0.0;
        for (int k = 0; k < DECADES; k++) total += flicker[k];
        return total;
    endfunction

    initial begin
        white_sigma = NOISE_WHITE / $sqrt(2.0 * NOISE_STEP);
        flicker_sigma = NOISE_WHITE * $sqrt(NOISE_CORNER * LN10);
        for (int k = 0; k < DECADES; k++) begin
            pole_decay[k] = $exp(-2.0 * PI * LOWEST_POLE * (10.0 ** k) * NOISE_STEP);
            flicker[k] = flicker_sigma * normal();
        end
        noise = white_sigma * normal() + flicker_sum();
    end

    // Held for NOISE_STEP, so the white part's density is white_sigma^2 * 2 NOISE_STEP
    always #(NOISE_STEP * 1e9) begin
        for (int k = 0; k < DECADES; k++)
            flicker[k] = pole_decay[k] * flicker[k] + flicker_sigma * $sqrt(1.0 - pole_decay[k] ** 2) * normal();
        noise = white_sigma * normal() + flicker_sum();
    end

    // Trim transfer and gain
    // An unknown trim bit or mode gives a NaN output and an unknown sign, so a bench sees it.
    localparam real UNKNOWN = 0.0 / 0.0;

    function automatic real trim_transfer(input logic [6:0] code, input logic calibrating);
        real offset;
        if (^{code, calibrating} === 1'bx) return UNKNOWN;
        offset = WEIGHT_6;
        if (code[0]) offset -= WEIGHT_0;
        if (code[1]) offset -= WEIGHT_1;
        if (code[2]) offset -= WEIGHT_2;
        if (code[3]) offset -= WEIGHT_3;
        if (code[4]) offset -= WEIGHT_4;
        if (code[5]) offset -= WEIGHT_5;
        if (code[6]) offset -= WEIGHT_6;
        if (!calibrating) offset -= HALF;
        return offset;
    endfunction

    function automatic real closed_gain(input logic [1:0] select);
        case (select)
            2'b00:   return GAIN_8;
            2'b01:   return GAIN_16;
            2'b10:   return GAIN_32;
            2'b11:   return GAIN_64;
            default: return UNKNOWN;
        endcase
    endfunction

    real trim_offset;
    assign trim_offset = trim_transfer(trim, cal);

    // Output and sign
    assign out = (en === 1'b1 && cal === 1'b0) ? vref + closed_gain(gain) * (vin + noise - OFFSET - trim_offset)
               : (en === 1'b0 || cal === 1'b1) ? vref
               : UNKNOWN;

    assign sign_n = (cal === 1'b0) ? 1'b1
                  : (cal === 1'b1 && ^trim !== 1'bx) ? (OFFSET + trim_offset + RESIDUAL + noise > 0.0)
                  : 1'bx;

endmodule
