// Reference pixel column (issue 6): NPIX pixels, each a WIDTH-bit hit counter that turns
// into a shift register for readout. Plain Verilog-2005 RTL, no cell instances: the
// synthesis flow (kit-only or with gamma-tally) decides how it is built.
//
// mode = 0: pixel i counts the clock edges at which hit[i] is high (wraps at 2**WIDTH).
// mode = 1: all NPIX*WIDTH counter bits form one chain, si -> pixel 0 bit 0 -> ... ->
//           pixel 0 bit WIDTH-1 -> pixel 1 bit 0 -> ... -> pixel NPIX-1 bit WIDTH-1 = so.
// rst_n = 0 clears every counter asynchronously.
module pixel_column #(
    parameter NPIX  = 32,
    parameter WIDTH = 12
) (
    input  wire            clk,
    input  wire            rst_n,
    input  wire [NPIX-1:0] hit,
    input  wire            mode,
    input  wire            si,
    output wire            so
);
    reg  [NPIX*WIDTH-1:0] count;
    // the chain: every bit takes its lower neighbour, bit 0 takes si
    wire [NPIX*WIDTH-1:0] shifted = {count[NPIX*WIDTH-2:0], si};

    integer i;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= {NPIX*WIDTH{1'b0}};
        else if (mode)
            count <= shifted;
        else
            for (i = 0; i < NPIX; i = i + 1)
                if (hit[i])
                    count[i*WIDTH +: WIDTH] <= count[i*WIDTH +: WIDTH] + 1'b1;
    end

    assign so = count[NPIX*WIDTH-1];
endmodule
