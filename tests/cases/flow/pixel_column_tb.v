// Readout testbench for a pixel_column netlist (RTL, kit-only or mixed gate level).
// Counts a known number of hits into each pixel, switches to shift mode, shifts out
// all NPIX*WIDTH bits and checks every pixel's count. Prints "PASS <checksum>" or
// "FAIL ..." lines; the checksum lets two netlists be compared run against run.
`timescale 1ns/10ps
module pixel_column_tb;
    parameter NPIX = 32;
    parameter WIDTH = 12;
    localparam NBITS = NPIX * WIDTH;

    reg clk = 1'b0, rst_n = 1'b0, mode = 1'b0, si = 1'b0;
    reg [NPIX-1:0] hit = {NPIX{1'b0}};
    wire so;
`ifdef RTL_DUT
    pixel_column #(.NPIX(NPIX), .WIDTH(WIDTH)) dut (
`else
    pixel_column dut (
`endif
        .clk(clk), .rst_n(rst_n), .hit(hit), .mode(mode), .si(si), .so(so));

    always #5 clk = ~clk;

    // pixel p receives expected(p) hits; some exceed 2**WIDTH-1 at small WIDTH and wrap
    function integer hits_for(input integer p);
        hits_for = (p * 37 + 5) % 300;
    endfunction

    integer p, c, b, errors, checksum, maxhits;
    reg [WIDTH-1:0] got, want;
    reg [NBITS-1:0] stream;
    initial begin
        errors = 0; checksum = 0; maxhits = 0;
        for (p = 0; p < NPIX; p = p + 1)
            if (hits_for(p) > maxhits) maxhits = hits_for(p);
        #12 rst_n = 1'b1;
        // count: hit[p] high on the first hits_for(p) clock edges (inputs change on the falling edge)
        for (c = 0; c < maxhits; c = c + 1) begin
            @(negedge clk);
            for (p = 0; p < NPIX; p = p + 1) hit[p] = (c < hits_for(p));
        end
        @(negedge clk) hit = {NPIX{1'b0}};
        // a few idle edges must not count
        repeat (3) @(negedge clk);
        mode = 1'b1;
        // shift out: so shows bit NBITS-1 now, then NBITS-2, ... one per rising edge
        for (b = NBITS - 1; b >= 0; b = b - 1) begin
            #1 stream[b] = so;
            @(negedge clk);
        end
        for (p = 0; p < NPIX; p = p + 1) begin
            got = stream[p*WIDTH +: WIDTH];
            want = hits_for(p);
            checksum = checksum * 31 + got;
            if (got !== want) begin
                errors = errors + 1;
                $display("FAIL pixel %0d: read %0d, expected %0d", p, got, want);
            end
        end
        if (errors == 0) $display("PASS %0d", checksum);
        else $display("FAIL %0d pixel(s)", errors);
        $finish;
    end
endmodule
