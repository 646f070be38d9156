// ---------------------------------------------------------------------------
// trim_logic.sv : test-mode trim search and register
// ---------------------------------------------------------------------------
module trim_logic (
    input  logic         clkb,
    input  logic         tm,
    input  logic         rstn,
    input  logic         enb,
    input  logic         web,
    input  logic [3:0]   addrb,
    input  logic [15:0]  dinb,
    input  logic [31:0]  decision,
    output logic [159:0] code,
    output logic [15:0]  word,
    output logic         select
);

    localparam int WORDS      = 10;
    localparam int AMPLIFIERS = 32;
    localparam logic [3:0] START_ADDRESS = 4'd15;

    // ---------------------------------------------------------------------------
    // Clock, gated off outside TM
    // ---------------------------------------------------------------------------
    logic       clock, clock_n;
    logic [3:0] pin_clock;

    sg13g2_lgcp_1 clock_gate (.GATE(tm), .CLK(clkb), .GCLK(clock));

    // The port B pins give their registers a window of 0.3 ns, and the derated latency of the main
    // tree would use up what the registers' own setup and hold leave of it. The 22 pin registers
    // are therefore clocked straight from four gates of their own, six registers to a gate and
    // four on the last, and the flow builds no tree below these gates.
    sg13g2_lgcp_1 pin_clock_gate_0 (.GATE(tm), .CLK(clkb), .GCLK(pin_clock[0]));
    sg13g2_lgcp_1 pin_clock_gate_1 (.GATE(tm), .CLK(clkb), .GCLK(pin_clock[1]));
    sg13g2_lgcp_1 pin_clock_gate_2 (.GATE(tm), .CLK(clkb), .GCLK(pin_clock[2]));
    sg13g2_lgcp_1 pin_clock_gate_3 (.GATE(tm), .CLK(clkb), .GCLK(pin_clock[3]));

    // The kit has no negative-edge flip-flop. Synthesis would fold an inverter written as logic into
    // every falling-edge register, so one kit inverter is placed to drive them all.
    sg13g2_inv_1 clock_invert (.A(clock), .Y(clock_n));

    // ---------------------------------------------------------------------------
    // Rising edge: port B pins and decisions
    // ---------------------------------------------------------------------------
    logic        enable_q;
    logic        write_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;
    logic [31:0] decision_q;

    // Pin delay cells
    // Each pin reaches its register through a kit cell of its own. The flow chooses the cell of
    // every pin among kit cells of one footprint to centre the pin in its window, which is under
    // 0.1 ns wide at the slow corner.
    logic [21:0] pins, pins_delayed, pins_q;

    assign pins = {dinb, addrb, web, enb};

    for (genvar index = 0; index < 22; index++) begin : pin_delay
        sg13g2_dlygate4sd2_1 delay (.A(pins[index]), .X(pins_delayed[index]));
    end

    // Pin registers, six to a gate
    for (genvar group = 0; group < 4; group++) begin : pin_group
        localparam int LOW  = 6 * group;
        localparam int HIGH = group == 3 ? 21 : LOW + 5;

        always_ff @(posedge pin_clock[group] or negedge rstn) begin
            if (!rstn)
                pins_q[HIGH:LOW] <= '0;
            else
                pins_q[HIGH:LOW] <= pins_delayed[HIGH:LOW];
        end
    end

    assign {data_q, address_q, write_q, enable_q} = pins_q;

    always_ff @(posedge clock or negedge rstn) begin
        if (!rstn)
            decision_q <= '0;
        else
            decision_q <= decision;
    end

    logic in_map, reading, loading, starting;

    assign in_map   = address_q < WORDS;
    assign reading  = enable_q & ~write_q & in_map;
    assign loading  = enable_q &  write_q & in_map;
    assign starting = enable_q &  write_q & (address_q == START_ADDRESS);

    // ---------------------------------------------------------------------------
    // Readout to port B
    // ---------------------------------------------------------------------------
    // The word follows the address taken at the rising edge, so DOUTB shows it within the same
    // read access time. select is gated by TM because the registers freeze when TM falls.
    always_comb begin
        word = '0;
        for (int w = 0; w < WORDS; w++)
            if (address_q == w)
                word = code[16*w +: 16];
    end

    assign select = tm & reading;

    // ---------------------------------------------------------------------------
    // Falling edge: search and code register
    // ---------------------------------------------------------------------------
    // Offset binary (code + 16) is the two's complement code with its top bit inverted, so the
    // first trial is code 0 and its decision fixes the sign.
    function automatic logic [4:0] next_code(input logic [4:0] current, input logic keep,
                                             input logic [4:0] trial);
        logic [4:0] level;
        level = current ^ 5'b10000;
        level = (level & ~trial) | (keep ? trial : 5'b0) | (trial >> 1);
        return level ^ 5'b10000;
    endfunction

    // Each trial takes two CLKB cycles. Its code is applied at a falling edge, the amplifiers fire
    // on it at the next rising edge and decision_q takes their latched outputs at the rising edge
    // after that, so deciding marks every second falling edge. From the start write taken at a
    // rising edge, the last decision is taken at the tenth rising edge and the final codes are
    // applied at the falling edge after it: a search lasts 11 CLKB cycles.
    logic [4:0] trial;
    logic       deciding;
    logic       searching;

    assign searching = |trial;

    always_ff @(posedge clock_n or negedge rstn) begin
        if (!rstn) begin
            trial    <= '0;
            deciding <= 1'b0;
            code     <= '0;
        end else if (searching) begin
            deciding <= ~deciding;
            if (deciding) begin
                trial <= trial >> 1;
                for (int k = 0; k < AMPLIFIERS; k++)
                    code[5*k +: 5] <= next_code(code[5*k +: 5], decision_q[k], trial);
            end
        end else if (starting) begin
            trial    <= 5'b10000;
            deciding <= 1'b0;
            code     <= '0;
        end else if (loading) begin
            for (int w = 0; w < WORDS; w++)
                if (address_q == w)
                    code[16*w +: 16] <= data_q;
        end
    end

endmodule
