// Data weighted averaging for M unit elements. Cycle n selects elements ptr .. ptr+code-1
// (mod M) from the registered pointer, combinationally, so sel belongs to the code of the
// same cycle; on the clock edge the pointer advances by code (mod M), or returns to 0
// under the synchronous reset. Codes above M are outside the contract.
module dwa #(
    parameter integer M = 9
) (
    input  wire                     clk,
    input  wire                     rst,
    input  wire [$clog2(M+1)-1:0]   code,
    output reg  [M-1:0]             sel
);
    localparam integer PW = (M > 1) ? $clog2(M) : 1;
    localparam integer CW = $clog2(M + 1);

    reg  [PW-1:0] ptr;
    wire [CW:0]   sum = ptr + code;

    integer i;
    reg [CW:0] offset;
    always @* begin
        for (i = 0; i < M; i = i + 1) begin
            offset = (i >= ptr) ? i - ptr : i + M - ptr;
            sel[i] = offset < code;
        end
    end

    always @(posedge clk) begin
        if (rst)
            ptr <= {PW{1'b0}};
        else if (sum >= M)
            ptr <= sum - M;
        else
            ptr <= sum[PW-1:0];
    end
endmodule
