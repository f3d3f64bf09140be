// Top of conversion_control for ngspice d_cosim with Verilator, ports packed into vectors.

module conversion_control_cosim (
    input  logic [3:0]  pins_in,
    output logic [20:0] pins_out_upper,
    output logic [20:0] pins_out_lower
);

    // The generated model lists its ports in its own order, so only vectors cross the bridge.
    // The outputs are split in two halves because the d_cosim shim shifts a plain int to read
    // each bit and loses every bit above 31 of a wider port.
    logic       CK, RST_N, CMP0, CMP1;
    logic       SEL0, SEL1, CMPEN0, CMPEN1, VALID, CHAN;
    logic [6:0] UP0, DN0, UP1, DN1;
    logic [7:0] D;

    assign {CK, RST_N, CMP0, CMP1} = pins_in;

    conversion_control logic_core (.*);

    assign {pins_out_upper, pins_out_lower} =
        {SEL0, SEL1, CMPEN0, CMPEN1, UP0, DN0, UP1, DN1, D, VALID, CHAN};

endmodule
