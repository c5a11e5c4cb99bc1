// Icarus bench of dwa: reads "rst code" per line from +codes=FILE and writes one selection
// per cycle (element M-1 first) to +sel=FILE, sampled before each rising edge.
`timescale 1ns/1ps
module dwa_tb;
    parameter integer M = 9;
    localparam integer CW = $clog2(M + 1);

    reg clk = 1'b0;
    reg rst = 1'b0;
    reg [CW-1:0] code = 0;
    wire [M-1:0] sel;

    dwa #(.M(M)) dut (.clk(clk), .rst(rst), .code(code), .sel(sel));

    integer fin, fout, n, r, c;
    reg [1023:0] codes_file, sel_file;
    initial begin
        if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("sel=%s", sel_file)) begin
            $display("dwa_tb: give +codes=FILE and +sel=FILE");
            $finish(1);
        end
        fin = $fopen(codes_file, "r");
        fout = $fopen(sel_file, "w");
        if (fin == 0 || fout == 0) begin
            $display("dwa_tb: cannot open the files");
            $finish(1);
        end
        // the pointer starts from a reset cycle that is not written
        rst = 1'b1;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        forever begin
            n = $fscanf(fin, "%d %d\n", r, c);
            if (n != 2) begin
                $fclose(fout);
                $finish(0);
            end
            rst = r;
            code = c;
            #4 $fwrite(fout, "%b\n", sel);
            #1 clk = 1'b1;
            #5 clk = 1'b0;
        end
    end
endmodule
