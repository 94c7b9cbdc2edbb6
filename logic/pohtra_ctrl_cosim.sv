`timescale 1ns / 1ps

// The inputs travel as one vector because the wrapper that vlnggen builds for Verilator reorders
// ports. The outputs are split in two because the Icarus shim carries each port in one 32-bit word.
module pohtra_ctrl_cosim #(
    parameter int StartDelay = 660
) (
    input  logic [9:0]  inputs,
    output logic [30:0] therm,
    output logic [12:0] controls
);

    pohtra_ctrl #(.StartDelay(StartDelay)) ctrl (
        .clk       (inputs[9]),
        .rst_n     (inputs[8]),
        .code      (inputs[7:3]),
        .notch_req (inputs[2]),
        .cal_req   (inputs[1]),
        .cmp_out   (inputs[0]),
        .therm     (therm),
        .trim      (controls[12:7]),
        .trim_half (controls[6]),
        .cal_zero  (controls[5]),
        .int_reset (controls[4]),
        .lms_hold  (controls[3]),
        .notch_on  (controls[2]),
        .cmp_clk   (controls[1]),
        .cal_done  (controls[0])
    );

endmodule
