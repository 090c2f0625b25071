// tdac_ctrl: the production-test logic of tdac, the 8-bit threshold DAC.
//
// Normal mode (TEST_EN = 0): the pins drive the DAC with no register in the path,
//   D = CODE_IN, PHI = SAMPLE_IN, MUXEN = 0; the DAC's timing is set by the pins.
// Test mode (TEST_EN = 1): the sample switch stays closed (PHI = 1), the analog
//   test mux is on (MUXEN = 1), and D steps through every code 0..255 on each
//   rising edge of TCLK (<= 500 kHz), wrapping to 0 after 255.
// RST_N (active low, asynchronous) clears the counter, so after reset every
// output is a known level. The tester releases RST_N with TCLK low, well away
// from its rising edge (TCLK <= 500 kHz), so no reset synchroniser is needed.
// The counter holds while TEST_EN = 0, so a stray TCLK edge in normal mode does
// nothing.
module tdac_ctrl (
    input  logic [7:0] CODE_IN,    // code from the pins, normal mode
    input  logic       SAMPLE_IN,  // sample phase from the pins, normal mode
    input  logic       TEST_EN,    // 1: test mode
    input  logic       TCLK,       // test clock, steps the code
    input  logic       RST_N,      // asynchronous clear of the test counter
    output logic [7:0] D,          // code to the DAC's bit drivers
    output logic       PHI,        // sample switch, 1 = closed (sampling)
    output logic       MUXEN       // test mux to the analog test pad
);

    logic [7:0] count;

    always_ff @(posedge TCLK or negedge RST_N) begin
        if (!RST_N) count <= 8'd0;
        else if (TEST_EN) count <= count + 8'd1;  // 255 + 1 wraps to 0
    end

    always_comb begin
        D     = TEST_EN ? count : CODE_IN;
        PHI   = TEST_EN | SAMPLE_IN;
        MUXEN = TEST_EN;
    end

endmodule
