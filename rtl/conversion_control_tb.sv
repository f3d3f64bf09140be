// Self-checking testbench of conversion_control against a cycle model and a behavioural comparator.

`timescale 1ps / 1ps

module conversion_control_tb;

    localparam int PERIOD = 3333;
    localparam int FRAMES = 200;

    logic       CK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CMP0 = 1'b0;
    logic       CMP1 = 1'b0;
    logic       SEL0, SEL1, CMPEN0, CMPEN1, VALID, CHAN;
    logic [6:0] UP0, DN0, UP1, DN1;
    logic [7:0] D;

    conversion_control dut (.*);

    always #(PERIOD / 2) CK = !CK;

    int failures = 0;
    int checks = 0;
    int words = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // cycle model
    // Cycle a counts from the edge that releases the internal reset, two edges after RST_N rises.
    int edges = 0;
    int cycle = -2;

    always @(posedge CK or negedge RST_N) begin
        if (!RST_N) edges = 0;
        else        edges = edges + 1;
        cycle = edges - 2;
    end

    // behavioural comparator and expected words
    // Inputs are odd multiples of half an LSB, so no comparison is ever a tie.
    int         input_half_lsb [2];
    logic       sel_seen [2] = '{1'b0, 1'b0};
    int         expected_code [$];
    int         expected_chan [$];

    function automatic int level_of(input logic [6:0] up, input logic [6:0] dn);
        int level = 0;
        for (int i = 0; i < 7; i++) level += (int'(up[i]) - int'(dn[i])) << i;
        return level;
    endfunction

    function automatic int ideal_code(input int half_lsb);
        int code = (half_lsb - 1) / 2 + 128;
        if (code < 0) code = 0;
        if (code > 255) code = 255;
        return code;
    endfunction

    function automatic int draw_input();
        int magnitude;
        case ($urandom_range(0, 9))
            0:       magnitude = $urandom_range(130, 200);
            1:       magnitude = -$urandom_range(130, 200);
            default: magnitude = $signed($urandom_range(0, 280)) - 140;
        endcase
        return 2 * magnitude + 1;
    endfunction

    // checks in the middle of every cycle
    always @(negedge CK) begin
        logic [1:0] sel, cmpen;
        logic [6:0] up [2], dn [2];
        logic       valid_expected;
        int         word_channel;

        sel   = {SEL1, SEL0};
        cmpen = {CMPEN1, CMPEN0};
        up    = '{UP0, UP1};
        dn    = '{DN0, DN1};
        valid_expected = 1'b0;
        word_channel = -1;
        checks++;

        for (int k = 0; k < 2; k++) begin
            int   relative, position, frame;
            logic active;
            logic [6:0] groups;

            relative = cycle - 6 * k;
            active   = RST_N && relative >= 0;
            position = active ? relative % 12 : -1;
            frame    = active ? relative / 12 : -1;
            groups   = (position >= 4 && position <= 10) ? 7'h7f << (10 - position) : 7'h00;

            if (sel[k] !== (position >= 2 && position <= 10))
                fail($sformatf("SEL%0d is %b in cycle %0d", k, sel[k], position));
            if (cmpen[k] !== (position >= 3 && position <= 10))
                fail($sformatf("CMPEN%0d is %b in cycle %0d", k, cmpen[k], position));
            if ((up[k] & dn[k]) !== 7'h00)
                fail($sformatf("UP%0d and DN%0d both high: %b %b", k, k, up[k], dn[k]));
            if ((up[k] | dn[k]) !== groups)
                fail($sformatf("channel %0d sets groups %b in cycle %0d", k, up[k] | dn[k], position));
            if (position >= 0 && position <= 2 && frame >= 1) begin
                valid_expected = 1'b1;
                word_channel = k;
            end

            // sampling instant, then comparator decisions while CMPEN is high
            if (sel[k] && !sel_seen[k]) begin
                input_half_lsb[k] = draw_input();
                expected_code.push_back(ideal_code(input_half_lsb[k]));
                expected_chan.push_back(k);
            end
            sel_seen[k] = sel[k];
        end

        if (VALID !== valid_expected)
            fail($sformatf("VALID is %b, expected %b", VALID, valid_expected));
        if (valid_expected) begin
            if (expected_code.size() == 0) begin
                fail("a word without a sample");
            end else begin
                if (D !== 8'(expected_code[0]) || CHAN !== 1'(expected_chan[0]))
                    fail($sformatf("word %0d on channel %0d, expected %0d on channel %0d",
                                   D, CHAN, expected_code[0], expected_chan[0]));
                if (CHAN === 1'(word_channel) && (cycle - 6 * word_channel) % 12 == 2) begin
                    void'(expected_code.pop_front());
                    void'(expected_chan.pop_front());
                    words++;
                end
            end
        end

        CMP0 <= CMPEN0 ? input_half_lsb[0] > 2 * level_of(UP0, DN0) : CMP0;
        CMP1 <= CMPEN1 ? input_half_lsb[1] > 2 * level_of(UP1, DN1) : CMP1;
    end

    // asynchronous reset in the middle of a cycle, checked before the next edge
    task automatic reset_at(input int delay);
        #(delay);
        RST_N = 1'b0;
        #1;
        if ({SEL0, SEL1, CMPEN0, CMPEN1, UP0, DN0, UP1, DN1, D, VALID, CHAN} !== '0)
            fail("outputs not low during reset");
        expected_code.delete();
        expected_chan.delete();
        sel_seen = '{1'b0, 1'b0};
        repeat (3) @(posedge CK);
        #(PERIOD / 3) RST_N = 1'b1;
    endtask

    int first_words;

    initial begin
        input_half_lsb = '{1, 1};
        reset_at(PERIOD * 2 + 100);
        repeat (FRAMES * 12) @(posedge CK);
        first_words = words;
        reset_at(PERIOD * 7 + 900);
        repeat (FRAMES * 6) @(posedge CK);
        reset_at(PERIOD * 2 + 2100);
        repeat (FRAMES * 6) @(posedge CK);

        // two words per frame, less the pipeline after each reset
        if (words < 2 * (2 * FRAMES - 6)) fail($sformatf("only %0d words checked", words));
        if (first_words == 0) fail("no word before the second reset");
        $display("checks = %0d", checks);
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
