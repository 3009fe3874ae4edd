// The same pixel column written in another style, as someone else might: a pixel module
// instantiated by a generate loop, the counter as an adder of the hit bit, the shift as a
// concatenation, the mode as a ?: mux. The compound mapping must find the same cells here.
module alt_pixel #(parameter W = 12) (
    input clk, input rst_n, input hit, input mode, input sin,
    output [W-1:0] value
);
    reg [W-1:0] c;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) c <= 0;
        else c <= mode ? {c[W-2:0], sin} : c + {{(W-1){1'b0}}, hit};
    assign value = c;
endmodule

module pixel_column (clk, rst_n, hit, mode, si, so);
    parameter NPIX = 32;
    parameter WIDTH = 12;
    input clk, rst_n, mode, si;
    input [NPIX-1:0] hit;
    output so;
    wire [WIDTH-1:0] v [0:NPIX-1];
    genvar g;
    generate
        for (g = 0; g < NPIX; g = g + 1) begin : px
            alt_pixel #(.W(WIDTH)) u (.clk(clk), .rst_n(rst_n), .hit(hit[g]), .mode(mode),
                                      .sin(g == 0 ? si : v[g-1][WIDTH-1]), .value(v[g]));
        end
    endgenerate
    assign so = v[NPIX-1][WIDTH-1];
endmodule
