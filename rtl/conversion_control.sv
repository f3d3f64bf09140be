// Conversion control of the two interleaved SAR channels.
// A counter divides CK by twelve into a frame, and channel 1 runs the same frame six cycles behind
// channel 0. Each channel tracks in cycles 0 to 2, takes one SAR decision at each rising edge from
// cycle 4 to cycle 11 and then hands its code to D, which VALID marks for the next three cycles.
// After reset a channel stays idle until it reaches its own cycle 0, so the first word is channel 0.
// The comparator decisions arrive late in the cycle, so the registers that take them are enabled
// by the groups already decided and see CMP through one NAND with their enable and one more gate.

module conversion_control (
    input  logic       CK,
    input  logic       RST_N,
    input  logic       CMP0,
    input  logic       CMP1,
    output logic       SEL0,
    output logic       SEL1,
    output logic       CMPEN0,
    output logic       CMPEN1,
    output logic [6:0] UP0,
    output logic [6:0] DN0,
    output logic [6:0] UP1,
    output logic [6:0] DN1,
    output logic [7:0] D,
    output logic       VALID,
    output logic       CHAN
);

    localparam logic [3:0] LAST = 4'd11;
    localparam logic [3:0] HALF = 4'd6;

    // reset synchronizer
    // RST_N clears every register at once, and its release reaches them two edges later so that
    // the release never races CK.
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge CK or negedge RST_N) begin
        if (!RST_N) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // frame counter, cycle of channel 0
    logic [3:0] cycle;

    always_ff @(posedge CK or negedge reset_n) begin
        if (!reset_n)           cycle <= 4'd0;
        else if (cycle == LAST) cycle <= 4'd0;
        else                    cycle <= cycle + 4'd1;
    end

    // per-channel sequence
    logic [1:0]      cmp;
    logic [1:0]      sel;
    logic [1:0]      cmpen;
    logic [1:0]      load;
    logic [1:0]      window;
    logic [1:0]      last_n;
    logic            loaded;
    logic [1:0][6:0] up;
    logic [1:0][6:0] dn;

    assign cmp = {CMP1, CMP0};

    for (genvar k = 0; k < 2; k++) begin : channel
        localparam logic [3:0] SHIFT = (k == 0) ? 4'd0 : HALF;

        logic [3:0] current;
        logic [3:0] next;
        logic       armed;
        logic [6:0] decided;

        logic [6:0] take;
        logic [6:0] up_hold_n;
        logic [6:0] dn_hold;
        logic [6:0] up_next;
        logic [6:0] dn_next;

        // this channel's cycle now and after the coming edge
        assign current = (cycle >= 4'd12 - SHIFT) ? cycle - (4'd12 - SHIFT) : cycle + SHIFT;
        assign next    = (current == LAST) ? 4'd0 : current + 4'd1;

        // Channel 0 is armed by reset because reset holds it in its cycle 0, tracking.
        // Channel 1 is armed only on entering its own cycle 0, so it never converts a
        // sample that it did not track.
        always_ff @(posedge CK or negedge reset_n) begin
            if (!reset_n) armed <= (k == 0);
            else if (next == 4'd0) armed <= 1'b1;
        end

        always_ff @(posedge CK or negedge reset_n) begin
            if (!reset_n) begin
                sel[k]   <= 1'b0;
                cmpen[k] <= 1'b0;
            end else begin
                sel[k]   <= armed && next >= 4'd2 && next <= 4'd10;
                cmpen[k] <= armed && next >= 4'd3 && next <= 4'd10;
            end
        end

        // SAR decisions
        // The edge into cycle n (4 to 10) stores the comparison of cycle n - 1 in group 10 - n,
        // so the sign goes to group 6 and the last comparison, taken at the edge into cycle 11,
        // goes straight to D. A group is taken in the cycle after the group above it was
        // decided, and the sign group in cycle 3, the first with CMPEN high.
        assign decided = up[k] | dn[k];
        assign take    = {cmpen[k] && !decided[6], decided[6:1] & ~decided[5:0]};

        // A taken group gets UP = CMP and DN = !CMP, and any other keeps its value until load
        // clears it at the edge into cycle 11. A channel that is not armed never sets a group, so
        // it needs no clear of its own.
        assign up_hold_n = ~(~take & ~{7{load[k]}} & up[k]);
        assign dn_hold   = take | (~{7{load[k]}} & dn[k]);

        for (genvar j = 0; j < 7; j++) begin : group
            conversion_control_capture capture (
                .cmp      (cmp[k]),
                .take     (take[j]),
                .up_hold_n(up_hold_n[j]),
                .dn_hold  (dn_hold[j]),
                .up_next  (up_next[j]),
                .dn_next  (dn_next[j])
            );
        end

        always_ff @(posedge CK or negedge reset_n) begin
            if (!reset_n) begin
                up[k] <= '0;
                dn[k] <= '0;
            end else begin
                up[k] <= up_next;
                dn[k] <= dn_next;
            end
        end

        conversion_control_last last (.cmp(cmp[k]), .load(load[k]), .last_n(last_n[k]));

        // load is registered at the edge into cycle 10 for the edge into cycle 11, so it reaches
        // the group registers straight from a flip-flop.
        always_ff @(posedge CK or negedge reset_n) begin
            if (!reset_n) load[k] <= 1'b0;
            else          load[k] <= armed && next == LAST - 4'd1;
        end

        assign window[k] = loaded && next <= 4'd2;
    end

    // Channel 0 always delivers the first word, and channel 1 reaches its first window six
    // cycles after that word, so one flag set by channel 0 serves both windows.
    always_ff @(posedge CK or negedge reset_n) begin
        if (!reset_n)     loaded <= 1'b0;
        else if (load[0]) loaded <= 1'b1;
    end

    // code output
    // D and CHAN load at cycle 11 and VALID follows one edge later, so a reader that takes D on
    // either edge of VALID sees a settled word.
    logic [6:0] word;
    logic       lsb;

    always_ff @(posedge CK or negedge reset_n) begin
        if (!reset_n) begin
            word  <= '0;
            CHAN  <= 1'b0;
            VALID <= 1'b0;
        end else begin
            if (load[0]) begin
                word <= up[0];
                CHAN <= 1'b0;
            end else if (load[1]) begin
                word <= up[1];
                CHAN <= 1'b1;
            end
            VALID <= |window;
        end
    end

    // The last decision goes to D[0] through each channel's last_n and one more gate. An enable
    // flop would put two muxes in that path. The loads of the two channels never coincide.
    always_ff @(posedge CK or negedge reset_n) begin
        if (!reset_n) lsb <= 1'b0;
        else          lsb <= ~(last_n[0] & last_n[1] & ~(!load[0] && !load[1] && lsb));
    end

    assign D = {word, lsb};

    assign {SEL1, SEL0}     = sel;
    assign {CMPEN1, CMPEN0} = cmpen;
    assign UP0 = up[0];
    assign DN0 = dn[0];
    assign UP1 = up[1];
    assign DN1 = dn[1];

endmodule

// CMP gates of one SAR group register
// CMP meets one NAND with take, and a NAND for UP and an AND for DN with the hold terms follow.
// Synthesis keeps these modules whole. Flattened, take merges into a wider gate on CMP, the hold
// terms add a level after it, and the CMP nets get fanout buffers. This way each CMP port drives
// eight NAND2 inputs.
// verilator lint_off DECLFILENAME
(* keep_hierarchy *)
module conversion_control_capture (
    input  logic cmp,
    input  logic take,
    input  logic up_hold_n,
    input  logic dn_hold,
    output logic up_next,
    output logic dn_next
);

    logic taken_n;

    assign taken_n = ~(cmp & take);
    assign up_next = ~(taken_n & up_hold_n);
    assign dn_next = taken_n & dn_hold;

endmodule

// CMP gate of D[0], a NAND with the channel's load
(* keep_hierarchy *)
module conversion_control_last (
    input  logic cmp,
    input  logic load,
    output logic last_n
);

    assign last_n = ~(cmp & load);

endmodule
// verilator lint_on DECLFILENAME
