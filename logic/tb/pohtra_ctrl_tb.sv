`timescale 1ns / 1ps

module pohtra_ctrl_tb;

    localparam real Period = 30.303;
    localparam int StartDelay = 660;
    localparam int ResetClocks = 8;
    localparam int IntegrateClocks = 66;
    localparam int BitClocks = 76;
    localparam int SearchClocks = 6 * BitClocks;
    localparam int SettleClocks = 48;
    localparam int CalClocks = SearchClocks + SettleClocks;
    localparam real SymbolHigh = 312.5;
    localparam real SymbolPeriod = 937.5;
    localparam int Offsets = 22;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [4:0] code = 5'd0;
    logic notch_req = 1'b0;
    logic cal_req = 1'b0;
    logic cmp_out = 1'b0;
    logic [30:0] therm;
    logic [5:0] trim;
    logic trim_half, cal_zero, int_reset, lms_hold, notch_on, cmp_clk, cal_done;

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

    always #(Period / 2.0) clk = !clk;

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("fail: %s", what);
        end
    endtask

    // loop model
    // Charge is kept in LSB times clocks. The model reads the outputs at the clock edge, before
    // the logic updates them, so each step integrates the clock that has just ended.
    real offset = 0.0;
    real charge = 0.0;

    always @(posedge clk)
        if (int_reset !== 1'b0) charge = 0.0;
        else if (lms_hold === 1'b0)
            charge = charge + offset + $itor(trim) - 32.0 - (trim_half ? 0.5 : 0.0);

    always @(posedge cmp_clk) cmp_out = (charge > 0.0);

    // notch request times
    real request_rise = -1.0e9;
    real request_fall = -1.0e9;

    always @(posedge notch_req) request_rise = $realtime;
    always @(negedge notch_req) request_fall = $realtime;

    // notch monitor
    // Each edge sees the outputs of the clock that has just ended, which started one period earlier.
    bit watch = 1'b0;
    int cycle = 0;
    int notch_rise_cycle = -100;
    int hold_rise_cycle = -100;
    int release_cycle = -100;
    logic notch_last = 1'b0;
    logic hold_last = 1'b1;
    logic [5:0] held_trim;
    int releases = 0;
    int notch_pulses = 0;
    int short_releases = 0;
    int run_faults = 0;
    real started;
    real watch_start;

    always @(posedge clk) begin
        cycle++;
        started = $realtime - Period;
        if (watch) begin
            if (notch_on && !notch_last) begin
                notch_rise_cycle = cycle;
                notch_pulses++;
                if (request_rise > watch_start)
                    check(started - request_rise <= 2.0 * Period + 0.01,
                          $sformatf("notch_on rose %0.1f ns after notch_req", started - request_rise));
            end

            if (lms_hold && !hold_last) begin
                hold_rise_cycle = cycle;
                check(started - request_fall <= 2.0 * Period + 0.01,
                      $sformatf("lms_hold rose %0.1f ns after notch_req fell", started - request_fall));
                if (cycle - release_cycle < 7) short_releases++;
            end

            if (!lms_hold && hold_last) begin
                releases++;
                release_cycle = cycle;
                if (notch_rise_cycle > hold_rise_cycle)
                    check(cycle - notch_rise_cycle == 2,
                          $sformatf("lms_hold released %0d clocks after notch_on rose, not 2",
                                    cycle - notch_rise_cycle));
                else
                    check(cycle - notch_rise_cycle >= 2, "lms_hold released with notch_on new");
            end

            if (!notch_on && notch_last) begin
                if (hold_rise_cycle > notch_rise_cycle)
                    check(cycle - hold_rise_cycle == 1,
                          $sformatf("notch_on fell %0d clocks after lms_hold rose, not 1",
                                    cycle - hold_rise_cycle));
                else
                    check(hold_last === 1'b1, "notch_on fell while lms_hold was released");
            end

            if (!lms_hold && !notch_on) run_faults++;
            if (trim !== held_trim || cal_done !== 1'b1 || int_reset !== 1'b0 || cal_zero !== 1'b0
                || trim_half !== 1'b0 || cmp_clk !== 1'b0)
                run_faults++;
        end
        notch_last = notch_on;
        hold_last = lms_hold;
    end

    task automatic clocks(input int count);
        repeat (count) begin
            @(posedge clk);
            #1;
        end
    endtask

    task automatic check_reset_values(input string label);
        check(trim === 6'b100000 && trim_half === 1'b0 && cal_zero === 1'b1 && int_reset === 1'b1
              && lms_hold === 1'b1 && notch_on === 1'b0 && cmp_clk === 1'b0 && cal_done === 1'b0,
              $sformatf("%s: outputs are not at their reset values", label));
    endtask

    // Releases rst_n just after an edge and returns just after the edge on which trim_half rises.
    task automatic start_from_reset(input string label, input bit request_in_delay);
        int count = 0;
        int moved = 0;

        @(posedge clk);
        #1 rst_n = 1'b1;
        while (trim_half !== 1'b1 && count < 3 * StartDelay) begin
            @(posedge clk);
            #1;
            count++;
            if (request_in_delay) begin
                if (count == 300) cal_req = 1'b1;
                if (count == 303) cal_req = 1'b0;
            end
            if (trim_half !== 1'b1 && (trim !== 6'b100000 || cal_zero !== 1'b1 || int_reset !== 1'b1
                || lms_hold !== 1'b1 || notch_on !== 1'b0 || cmp_clk !== 1'b0 || cal_done !== 1'b0))
                moved++;
        end
        check(count == StartDelay,
              $sformatf("%s: calibration started %0d clocks after reset, not %0d",
                        label, count, StartDelay));
        check(moved == 0, $sformatf("%s: outputs moved during the start delay", label));
    endtask

    function automatic string signal_name(input int index);
        case (index)
            0: return "trim_half";
            1: return "cal_zero";
            2: return "int_reset";
            3: return "lms_hold";
            4: return "cmp_clk";
            5: return "notch_on";
            6: return "cal_done";
            default: return "trim";
        endcase
    endfunction

    // Starts just after the edge that begins a calibration and ends just after the edge that raises cal_done.
    task automatic check_calibration(input string label, input real loop_offset);
        logic [5:0] trims [0:CalClocks];
        logic [6:0] flags [0:CalClocks];
        logic [6:0] expected;
        logic [5:0] final_trim, expected_trim;
        int first_bad [0:7];
        int half_clocks = 0;
        real ideal, residual;

        for (int s = 0; s < 8; s++) first_bad[s] = -1;

        for (int i = 0; i <= CalClocks; i++) begin
            trims[i] = trim;
            flags[i] = {trim_half, cal_zero, int_reset, lms_hold, cmp_clk, notch_on, cal_done};
            if (i < CalClocks) clocks(1);
        end
        final_trim = trims[CalClocks];

        for (int i = 0; i <= CalClocks; i++) begin
            int b, p;
            b = i / BitClocks;
            p = i % BitClocks;
            if (i < SearchClocks) begin
                expected = {1'b1, 1'b1, p < ResetClocks, !(p >= ResetClocks && p < ResetClocks + IntegrateClocks),
                            p == BitClocks - 2, 1'b0, 1'b0};
                expected_trim = ((final_trim >> (6 - b)) << (6 - b)) | (6'd1 << (5 - b));
            end else if (i < CalClocks) begin
                expected = 7'b0011000;
                expected_trim = final_trim;
            end else begin
                expected = 7'b0001001;
                expected_trim = final_trim;
            end
            for (int s = 0; s < 7; s++)
                if (flags[i][6 - s] !== expected[6 - s] && first_bad[s] < 0) first_bad[s] = i;
            if (trims[i] !== expected_trim && first_bad[7] < 0) first_bad[7] = i;
            if (flags[i][6] === 1'b1) half_clocks++;
        end

        for (int s = 0; s < 8; s++)
            check(first_bad[s] < 0,
                  $sformatf("%s: %s leaves the sequence at clock %0d of the calibration",
                            label, signal_name(s), first_bad[s]));
        check(half_clocks == SearchClocks,
              $sformatf("%s: search took %0d clocks, not %0d", label, half_clocks, SearchClocks));

        ideal = 32.5 - loop_offset;
        residual = loop_offset + $itor(final_trim) - 32.0;
        if (ideal >= 64.0)
            check(final_trim === 6'd63, $sformatf("%s: offset %0.2f LSB left trim at %0d, not at 63",
                                                  label, loop_offset, final_trim));
        else if (ideal < 0.0)
            check(final_trim === 6'd0, $sformatf("%s: offset %0.2f LSB left trim at %0d, not at 0",
                                                 label, loop_offset, final_trim));
        else
            check(residual >= -0.5 && residual <= 0.5,
                  $sformatf("%s: offset %0.2f LSB left a residual of %0.2f LSB (trim %0d)",
                            label, loop_offset, residual, final_trim));
    endtask

    // Raises cal_req just after an edge and returns just after the edge on which the search restarts.
    // A cal_req held for more than two clocks is left high for the caller to drop.
    task automatic request_calibration(input string label, input int high_clocks);
        int count = 0;

        cal_req = 1'b1;
        if (high_clocks == 1) begin
            @(posedge clk);
            #1 cal_req = 1'b0;
            count = 1;
        end
        while (!(trim_half === 1'b1 && trim === 6'b100000 && int_reset === 1'b1 && cal_done === 1'b0)
               && count < 10) begin
            @(posedge clk);
            #1;
            count++;
            if (count == high_clocks) cal_req = 1'b0;
        end
        check(count == 2, $sformatf("%s: search began %0d clocks after cal_req, not 2", label, count));
    endtask

    task automatic notch_pulse(input real high, input real low);
        notch_req = 1'b1;
        #(high);
        notch_req = 1'b0;
        #(low);
    endtask

    task automatic begin_watch;
        held_trim = trim;
        releases = 0;
        notch_pulses = 0;
        short_releases = 0;
        run_faults = 0;
        watch_start = $realtime;
        watch = 1'b1;
    endtask

    task automatic end_watch(input string label);
        watch = 1'b0;
        check(run_faults == 0,
              $sformatf("%s: %0d clocks with lms_hold released while notch_on was off, or with the calibration outputs disturbed",
                        label, run_faults));
    endtask

    real offsets [0:Offsets-1];
    int pulses;

    initial begin
        for (int n = 0; n < 20; n++) offsets[n] = -30.7 + n * (61.0 / 19.0);
        offsets[20] = 40.0;
        offsets[21] = -40.0;

        // power-on reset and first calibration
        #3 rst_n = 1'b0;
        clocks(4);
        check_reset_values("power-on reset");
        offset = offsets[0];
        start_from_reset("power-on", 1'b1);
        check_calibration("power-on", offsets[0]);

        // spread of offsets by cal_req
        for (int n = 1; n < Offsets; n++) begin
            offset = offsets[n];
            clocks(5 + n);
            request_calibration($sformatf("offset %0d", n), n % 2 + 1);
            check_calibration($sformatf("offset %0d", n), offsets[n]);
        end

        // cal_req held high starts one calibration only
        offset = 7.3;
        clocks(3);
        request_calibration("held cal_req", 3 * CalClocks);
        check_calibration("held cal_req", 7.3);
        pulses = 0;
        for (int n = 0; n < 2 * CalClocks; n++) begin
            clocks(1);
            if (trim_half === 1'b1 || cal_done !== 1'b1) pulses++;
        end
        check(pulses == 0, "cal_req held high started a second calibration");
        cal_req = 1'b0;

        // cal_req during a search restarts it
        clocks(10);
        offset = -12.6;
        request_calibration("restart", 1);
        clocks(200);
        offset = 18.2;
        request_calibration("restart", 1);
        check_calibration("restart", 18.2);

        // thermometer decode
        for (int n = 0; n < 32; n++) begin
            logic [4:0] value;
            logic [30:0] expected;
            value = 5'((n * 13 + 7) % 32);
            code = value;
            clocks(3);
            expected = '0;
            for (int k = 0; k < 31; k++) expected[k] = (value > k);
            check(therm === expected, $sformatf("therm is %b for code %0d", therm, value));
        end

        // notch order on single edges
        clocks(5);
        begin_watch;
        notch_req = 1'b1;
        clocks(20);
        check(notch_on === 1'b1 && lms_hold === 1'b0, "notch did not engage on notch_req");
        notch_req = 1'b0;
        clocks(20);
        check(notch_on === 1'b0 && lms_hold === 1'b1, "notch did not disengage after notch_req");
        check(releases == 1 && notch_pulses == 1,
              $sformatf("one notch_req pulse gave %0d releases and %0d notch_on pulses", releases, notch_pulses));
        end_watch("single edges");

        // short pulses and gaps
        begin_watch;
        #7 notch_pulse(Period, 10 * Period);
        notch_pulse(1.6 * Period, 10 * Period);
        notch_pulse(2.5 * Period, 10 * Period);
        notch_pulse(12.0 * Period, 1.0 * Period);
        notch_pulse(12.0 * Period, 1.6 * Period);
        notch_pulse(12.0 * Period, 20 * Period);
        end_watch("short pulses");

        // gated notch, one symbol in three
        clocks(3);
        begin_watch;
        #11;
        pulses = 40;
        repeat (pulses) notch_pulse(SymbolHigh, SymbolPeriod - SymbolHigh);
        clocks(5);
        check(releases == pulses && notch_pulses == pulses,
              $sformatf("%0d gated symbols gave %0d releases and %0d notch_on pulses",
                        pulses, releases, notch_pulses));
        check(short_releases == 0, $sformatf("%0d gated releases shorter than 7 clocks", short_releases));
        end_watch("gated");

        // notch_req already high when a calibration ends
        offset = 3.9;
        notch_req = 1'b1;
        clocks(4);
        request_calibration("notch_req high", 1);
        check_calibration("notch_req high", 3.9);
        begin_watch;
        clocks(10);
        check(notch_on === 1'b1 && lms_hold === 1'b0, "notch did not engage after the calibration");
        notch_req = 1'b0;
        clocks(5);
        end_watch("notch_req high");

        // asynchronous reset in the middle of a search
        offset = -21.1;
        request_calibration("reset during search", 1);
        clocks(3 * BitClocks + 20);
        #6 rst_n = 1'b0;
        #2 check_reset_values("asynchronous reset");
        clocks(3);
        start_from_reset("after reset", 1'b0);
        check_calibration("after reset", -21.1);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("fail: the testbench ran out of time");
        $fatal(1);
    end

endmodule
