`timescale 1ns / 1ps

module pohtra_ctrl_reset_tb;

    localparam real Period = 30.303;
    localparam int StartDelay = 660;
    localparam int CalClocks = 504;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic [4:0] code = 5'd19;
    logic notch_req = 1'b0;
    logic cal_req = 1'b0;
    logic cmp_out = 1'b0;
    logic [30:0] therm;
    logic [5:0] trim;
    logic trim_half, cal_zero, int_reset, lms_hold, notch_on, cmp_clk, cal_done;
    logic [43:0] outputs;

    pohtra_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .code      (code),
        .notch_req (notch_req),
        .cal_req   (cal_req),
        .cmp_out   (cmp_out),
        .therm     (therm),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_zero  (cal_zero),
        .int_reset (int_reset),
        .lms_hold  (lms_hold),
        .notch_on  (notch_on),
        .cmp_clk   (cmp_clk),
        .cal_done  (cal_done)
    );

    assign outputs = {therm, trim, trim_half, cal_zero, int_reset, lms_hold, notch_on, cmp_clk, cal_done};

    always #(Period / 2.0) clk = !clk;

    // Every output bit that is ever x or z counts once.
    logic [43:0] unknown = '0;

    task automatic sample;
        for (int k = 0; k < 44; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
    endtask

    function automatic string name_of(input int k);
        if (k >= 13) return $sformatf("therm[%0d]", k - 13);
        if (k >= 7) return $sformatf("trim[%0d]", k - 7);
        case (k)
            0: return "cal_done";
            1: return "cmp_clk";
            2: return "notch_on";
            3: return "lms_hold";
            4: return "int_reset";
            5: return "cal_zero";
            default: return "trim_half";
        endcase
    endfunction

    int count;

    // Sampling starts 1 ns after rst_n falls, mid-clock, and runs through the start delay and the first calibration.
    initial begin
        #10 rst_n = 1'b0;
        #1 sample;
        repeat (5) begin
            @(negedge clk);
            sample;
        end

        @(posedge clk);
        #1 rst_n = 1'b1;
        for (int n = 0; n < StartDelay + CalClocks + 40; n++) begin
            @(negedge clk);
            sample;
        end

        count = 0;
        for (int k = 0; k < 44; k++)
            if (unknown[k]) begin
                count++;
                $display("unknown: %s", name_of(k));
            end
        $display("unknowns = %0d", count);
        $finish;
    end

    initial begin
        #1ms;
        $display("fail: the testbench ran out of time");
        $fatal(1);
    end

endmodule
