// -----------------------------------------------------------------------------
// qie_seq.sv    frame sequencer of the current digitizer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module qie_seq (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    input  logic cmp1,
    input  logic cmp2,
    input  logic cmp3,
    input  logic cmp4,
    output logic code0,
    output logic code1,
    output logic valid,
    output logic bank,
    output logic samp_a,
    output logic samp_b,
    output logic strobe,
    output logic pre,
    output logic rst_a,
    output logic rst_b,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    output logic sel5,
    output logic sel6,
    output logic sel7,
    output logic pda
);

    // ==========================================================================
    // Power-down synchroniser
    // ==========================================================================
    // release1 starts the first frame. pd is long settled when rst_n rises,
    // so only the stop decision at the end of state 15 needs both flops.

    logic run;
    logic release1;
    logic release2;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            release1 <= 1'b0;
            release2 <= 1'b0;
        end else begin
            release1 <= ~pd;
            release2 <= release1;
        end

    // ==========================================================================
    // Frame counter
    // ==========================================================================
    // Gray-coded, so that single-state decodes cannot glitch.

    localparam logic [3:0] S0  = 4'b0000;   // Gray of 0
    localparam logic [3:0] S15 = 4'b1000;   // Gray of 15

    logic [3:0] state;
    logic [3:0] count;
    logic [3:0] next_count;
    logic [2:0] wake_frames;
    logic       frame_end;
    logic       valid_q;
    logic       reset_q;
    logic       mux_enable;
    logic [1:0] code_q;
    logic       bank_q;
    logic [1:0] range_gray;

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        gray_to_binary = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
    endfunction

    // The first three frames after every release are never marked valid,
    // while the input loop settles. Frame 4 is the first, read out in the
    // fifth.
    localparam logic [2:0] FIRST_VALID = 3'd4;

    assign count      = gray_to_binary(state);
    assign next_count = count + 4'd1;
    assign frame_end  = (state == S15);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run         <= 1'b0;
            state       <= S0;
            bank_q      <= 1'b0;
            code_q      <= 2'b00;
            wake_frames <= 3'd0;
            valid_q     <= 1'b0;
            reset_q     <= 1'b0;
        end else if (!run) begin
            if (release1) begin
                run         <= 1'b1;
                state       <= S0;
                bank_q      <= 1'b0;
                code_q      <= 2'b00;
                wake_frames <= 3'd0;
                valid_q     <= 1'b0;
                reset_q     <= 1'b0;
            end
        end else if (frame_end && release2 == 1'b0) begin
            run     <= 1'b0;
            valid_q <= 1'b0;
            reset_q <= 1'b0;
        end else begin
            state   <= next_count ^ (next_count >> 1);
            if (count == 4'd2)
                code_q <= range_gray;
            if (frame_end) begin
                bank_q <= ~bank_q;
                if (wake_frames != FIRST_VALID)
                    wake_frames <= wake_frames + 3'd1;
            end
            valid_q <= (next_count >= 4'd4) && (next_count <= 4'd7) && (wake_frames == FIRST_VALID);
            reset_q <= (next_count == 4'd15);
        end
    end

    // ==========================================================================
    // Range decision
    // ==========================================================================
    // Finest of ranges 1 to 3 that did not cross, else range 4; comparator 4
    // is only an overload flag.

    always_comb begin
        if (!cmp1)      range_gray = 2'b00;
        else if (!cmp2) range_gray = 2'b01;
        else if (!cmp3) range_gray = 2'b11;
        else            range_gray = 2'b10;
    end

    // Mux enable on the falling edge, half a state after precharge ends in
    // state 3, and open again half a state into state 8, after valid falls.
    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            mux_enable <= 1'b0;
        else
            mux_enable <= run && (count >= 4'd3) && (count <= 4'd7);

    // ==========================================================================
    // Outputs
    // ==========================================================================

    logic held_a;
    logic window;
    logic [3:0] range_hot;

    assign held_a = bank_q;        // bank high: B integrates, A is held
    assign window = run && (count >= 4'd3) && (count <= 4'd8);

    always_comb begin
        case (code_q)
            2'b00:   range_hot = 4'b0001;
            2'b01:   range_hot = 4'b0010;
            2'b11:   range_hot = 4'b0100;
            default: range_hot = 4'b1000;
        endcase
    end

    assign code0  = run & code_q[0];
    assign code1  = run & code_q[1];
    assign valid  = run & valid_q;
    assign bank   = run & bank_q;
    assign samp_a = run & (count <= 4'd1) & held_a;
    assign samp_b = run & (count <= 4'd1) & ~held_a;
    assign strobe = run & (count == 4'd2);
    assign pre    = run & (count <= 4'd2);
    assign rst_a  = ~run | (reset_q & held_a);
    assign rst_b  = ~run | (reset_q & ~held_a);
    assign pda    = ~run;

    assign sel0 = mux_enable & window & range_hot[0] &  held_a;
    assign sel1 = mux_enable & window & range_hot[0] & ~held_a;
    assign sel2 = mux_enable & window & range_hot[1] &  held_a;
    assign sel3 = mux_enable & window & range_hot[1] & ~held_a;
    assign sel4 = mux_enable & window & range_hot[2] &  held_a;
    assign sel5 = mux_enable & window & range_hot[2] & ~held_a;
    assign sel6 = mux_enable & window & range_hot[3] &  held_a;
    assign sel7 = mux_enable & window & range_hot[3] & ~held_a;

endmodule
