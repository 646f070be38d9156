// ---------------------------------------------------------------------------
// logic_access_tb.sv : known-answer access times of the model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_access_tb;

    logic        clka = 1'b0, ena = 1'b0, wea = 1'b0;
    logic [3:0]  addra = '0;
    logic [15:0] dina = '0;
    logic        clkb = 1'b0, enb = 1'b0, web = 1'b0;
    logic [3:0]  addrb = '0;
    logic [15:0] dinb = '0;
    logic        tm = 1'b1;
    logic        rstn = 1'b1;
    wire  [15:0] douta, doutb;
    realtime     rise, rise_a0, fall_b0;

    fiedux dut (.*);

    always @(douta[0]) rise_a0 = $realtime;
    always @(doutb[0]) fall_b0 = $realtime;

    task automatic test_write(input logic [3:0] address, input logic [15:0] data);
        enb = 1'b1;
        web = 1'b1;
        addrb = address;
        dinb = data;
        #1.0 clkb = 1'b1;
        #4.0 clkb = 1'b0;
        #1.0 enb = 1'b0;
    endtask

    task automatic cycle(input logic a_write, input logic [3:0] a_address, input logic [15:0] a_data,
                         input logic b_write, input logic [3:0] b_address, input logic [15:0] b_data,
                         input real high);
        ena = 1'b1;
        wea = a_write;
        addra = a_address;
        dina = a_data;
        enb = 1'b1;
        web = b_write;
        addrb = b_address;
        dinb = b_data;
        #1.0 clka = 1'b1;
        clkb = 1'b1;
        rise = $realtime;
        #(high) clka = 1'b0;
        clkb = 1'b0;
        #3.0;
    endtask

    initial begin
        #0.5 rstn = 1'b0;
        #0.5 rstn = 1'b1;

        // codes +5 on a0 and -4 on b0, then one firing on them
        test_write(4'd0, 16'h0005);
        test_write(4'd5, 16'h001c);
        test_write(4'd12, 16'h0000);

        tm = 1'b0;
        cycle(1'b1, 4'd2, 16'h0001, 1'b1, 4'd3, 16'h0000, 2.0);
        $display("before_a0 = %b", douta[0]);
        $display("before_b0 = %b", doutb[0]);
        cycle(1'b0, 4'd2, 16'h0000, 1'b0, 4'd3, 16'h0000, 2.0);
        $display("access_a0 = %0.6f", rise_a0 - rise);
        $display("access_b0 = %0.6f", fall_b0 - rise);

        // a0 reads 0 and decides about 1.11 ns after the edge, and sense enable falls 0.30 ns
        // after the clock
        cycle(1'b0, 4'd3, 16'h0000, 1'b0, 4'd3, 16'h0000, 0.7);
        $display("short_a0 = %b", douta[0]);
        cycle(1'b0, 4'd3, 16'h0000, 1'b0, 4'd3, 16'h0000, 0.9);
        $display("long_a0 = %b", douta[0]);
        $finish;
    end

endmodule
