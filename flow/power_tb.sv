// Routed conversion logic driven like the adc bench, for its switching activity

`timescale 1ps / 1fs

module power_tb;

    // adc bench stimulus
    // The input is the bench's 0.5 Vpp differential sine, 128 LSB in amplitude, with its phase.
    localparam real PERIOD = 3333.333;
    localparam real INPUT_HZ = 1.1e6;
    localparam real PHASE_DEGREES = -97.92;
    localparam real AMPLITUDE_LSB = 128.0;
    localparam real RESET_RELEASE = 11600.0;
    localparam real STOP = 695000.0;
    localparam real DECISION = 1000.0;

    logic       CK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CMP0 = 1'b0;
    logic       CMP1 = 1'b0;
    logic       SEL0, SEL1, CMPEN0, CMPEN1, VALID, CHAN;
    logic [6:0] UP0, DN0, UP1, DN1;
    logic [7:0] D;

    conversion_control dut (.*);

    always #(PERIOD / 2) CK = !CK;

    initial #(RESET_RELEASE) RST_N = 1'b1;

    function automatic real input_lsb(input real time_ps);
        return AMPLITUDE_LSB * $sin(2.0 * 3.14159265358979 * INPUT_HZ * time_ps * 1e-12
                                    + PHASE_DEGREES * 3.14159265358979 / 180.0);
    endfunction

    function automatic int level_of(input logic [6:0] up, input logic [6:0] dn);
        int level = 0;
        for (int i = 0; i < 7; i++) level += (int'(up[i]) - int'(dn[i])) << i;
        return level;
    endfunction

    // SAR comparators
    // Each channel samples on the falling edge after SEL rises, as PHI_S does, and its comparator
    // answers a nanosecond after every falling edge with CMPEN high. The SR latch holds the answer.
    real  sample [2] = '{0.0, 0.0};
    logic tracked [2] = '{1'b0, 1'b0};

    always @(negedge CK) begin
        if (SEL0 && !tracked[0]) sample[0] = input_lsb($realtime);
        if (SEL1 && !tracked[1]) sample[1] = input_lsb($realtime);
        tracked[0] = SEL0;
        tracked[1] = SEL1;
        if (CMPEN0) CMP0 <= #(DECISION) sample[0] > real'(level_of(UP0, DN0));
        if (CMPEN1) CMP1 <= #(DECISION) sample[1] > real'(level_of(UP1, DN1));
    end

    // activity window
    // The dump starts at the first VALID, where the adc bench starts its power average.
    int words = 0;

    initial begin
        @(posedge VALID);
        $display("first VALID at %0.0f ps", $realtime);
        $dumpfile("power.vcd");
        $dumpvars(0, dut);
        #(STOP - $realtime);
        $display("words = %0d", words);
        $finish;
    end

    always @(negedge VALID) begin
        $display("word %0d: channel %0d code %0d", words, CHAN, D);
        words++;
    end

endmodule
