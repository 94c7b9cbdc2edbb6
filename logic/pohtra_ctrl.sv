`timescale 1ns / 1ps

module pohtra_ctrl #(
    parameter int StartDelay = 660
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  code,
    input  logic        notch_req,
    input  logic        cal_req,
    input  logic        cmp_out,
    output logic [30:0] therm,
    output logic [5:0]  trim,
    output logic        trim_half,
    output logic        cal_zero,
    output logic        int_reset,
    output logic        lms_hold,
    output logic        notch_on,
    output logic        cmp_clk,
    output logic        cal_done
);

    localparam int ResetClocks = 8;
    localparam int IntegrateClocks = 66;
    localparam int BitClocks = ResetClocks + IntegrateClocks + 2;
    localparam int SettleClocks = 48;
    localparam logic [5:0] TrimZero = 6'b100000;

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        SETTLE,
        RUN
    } state_t;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input samples
    logic [4:0] code_sample;
    logic request, request_1, request_2;
    logic cal_sample, cal_last;
    logic calibrate;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code_sample <= '0;
            request <= 1'b0;
            cal_sample <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            code_sample <= code;
            request <= notch_req;
            cal_sample <= cal_req;
            cal_last <= cal_sample;
        end

    assign calibrate = cal_sample && !cal_last;

    // thermometer decode
    // A new code is taken only when two samples agree, so bits caught mid-change never reach the slices.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) therm <= '0;
        else if (code == code_sample)
            for (int k = 0; k < 31; k++) therm[k] <= (code_sample > 5'(k));

    // sequencer
    state_t state, state_next;
    logic [9:0] count, count_next;
    logic [2:0] bit_index, bit_next;
    logic [5:0] trim_next;
    logic running;
    logic integrating;

    always_comb begin
        state_next = state;
        count_next = count + 10'd1;
        bit_next = bit_index;
        trim_next = trim;

        case (state)
            // Two of the start clocks pass in the reset synchroniser, so the count runs from 0 to StartDelay - 3.
            WAIT:
                if (count == 10'(StartDelay - 3)) begin
                    state_next = SEARCH;
                    count_next = '0;
                    bit_next = 3'd5;
                    trim_next = TrimZero;
                end

            SEARCH:
                if (count == 10'(BitClocks - 1)) begin
                    count_next = '0;
                    if (cmp_out) trim_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = SETTLE;
                    end else begin
                        bit_next = bit_index - 3'd1;
                        trim_next[bit_index - 3'd1] = 1'b1;
                    end
                end

            SETTLE:
                if (count == 10'(SettleClocks - 1)) begin
                    state_next = RUN;
                    count_next = '0;
                end

            default:
                count_next = count;
        endcase

        // A cal_req edge during the start delay is dropped, because the bias may not have settled yet.
        if (calibrate && state != WAIT) begin
            state_next = SEARCH;
            count_next = '0;
            bit_next = 3'd5;
            trim_next = TrimZero;
        end
    end

    assign running = (state == RUN) && (state_next == RUN);
    assign integrating = (state_next == SEARCH)
                         && (count_next >= 10'(ResetClocks))
                         && (count_next < 10'(ResetClocks + IntegrateClocks));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= WAIT;
            count <= '0;
            bit_index <= 3'd5;
            trim <= TrimZero;
            trim_half <= 1'b0;
            cal_zero <= 1'b1;
            int_reset <= 1'b1;
            lms_hold <= 1'b1;
            notch_on <= 1'b0;
            cmp_clk <= 1'b0;
            cal_done <= 1'b0;
            request_1 <= 1'b0;
            request_2 <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            bit_index <= bit_next;
            trim <= trim_next;
            trim_half <= (state_next == SEARCH);
            cal_zero <= (state_next == WAIT) || (state_next == SEARCH);
            int_reset <= (state_next == WAIT) || (state_next == SETTLE)
                         || ((state_next == SEARCH) && (count_next < 10'(ResetClocks)));
            cmp_clk <= (state_next == SEARCH) && (count_next == 10'(BitClocks - 2));
            cal_done <= (state_next == RUN);

            // notch order
            // notch_on leads the release of lms_hold by two clocks, and trails its return by one.
            request_1 <= running && request;
            request_2 <= running && request_1;
            notch_on <= running && (request || request_1);
            lms_hold <= running ? !(request && request_1 && request_2) : !integrating;
        end

endmodule
