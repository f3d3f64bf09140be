// Reset test of conversion_control: no output may be unknown once RST_N has been asserted.

`timescale 1ps / 1ps

module conversion_control_reset_tb;

    localparam int PERIOD = 3333;

    logic       CK = 1'b0;
    logic       RST_N;
    logic       CMP0 = 1'b0;
    logic       CMP1 = 1'b0;
    logic       SEL0, SEL1, CMPEN0, CMPEN1, VALID, CHAN;
    logic [6:0] UP0, DN0, UP1, DN1;
    logic [7:0] D;

    conversion_control dut (.*);

    always #(PERIOD / 2) CK = !CK;

    // Every register starts unknown, as at power-up, and the comparators answer at random.
    logic [41:0] outputs;
    logic [41:0] unknown = '0;
    logic        armed = 1'b0;

    assign outputs = {SEL0, SEL1, CMPEN0, CMPEN1, UP0, DN0, UP1, DN1, D, VALID, CHAN};

    task automatic sample();
        for (int i = 0; i < 42; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    endtask

    always @(negedge CK) begin
        CMP0 <= 1'($urandom_range(0, 1));
        CMP1 <= 1'($urandom_range(0, 1));
        if (armed) sample();
    end

    initial begin
        RST_N = 1'bx;
        repeat (5) @(posedge CK);
        #(PERIOD / 4) RST_N = 1'b0;
        #1 armed = 1'b1;
        sample();
        repeat (4) @(posedge CK);
        #(PERIOD / 3) RST_N = 1'b1;
        repeat (4 * 12) @(posedge CK);

        $display("unknown_outputs = %0d", $countones(unknown));
        if (|unknown) $display("unknown bits (SEL0 first): %b", unknown);
        $finish;
    end

endmodule
