// ---------------------------------------------------------------------------
// tm_column.sv : trim logic and tester of the column search bench
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

// Ports are taken in the order declared here, each from its most significant bit, and none is
// wider than 32 bits (the ivlng shim's word).
module tm_column (
    input  logic [8:0]  pins,
    input  logic [2:0]  sensed,
    output logic [8:0]  drive,
    output logic [9:0]  codes,
    output logic [27:0] plates
);

    localparam int TM_EDGE      = 2;
    localparam int START_EDGE   = 3;
    localparam int SEARCH_END   = 15;    // start taken at edge 4, codes final after edge 14
    localparam int READS        = 8;
    localparam int MAGNITUDE    = 7;

    // ---------------------------------------------------------------------------
    // Trim logic under test
    // ---------------------------------------------------------------------------
    logic         clkb, tm, rstn, enb, web, inject;
    logic [3:0]   addrb;
    logic [1:0]   decided;
    logic [159:0] code;

    assign {clkb, tm, rstn, enb, web, addrb} = pins;
    assign {inject, decided} = sensed;

    trim_logic logic_under_test (
        .clkb    (clkb),
        .tm      (tm),
        .rstn    (rstn),
        .enb     (enb),
        .web     (web),
        .addrb   (addrb),
        .dinb    (16'h0000),
        .decision({decided[1], 15'b0, decided[0], 15'b0}),
        .code    (code),
        .word    (),
        .select  ()
    );

    assign codes = {code[159:155], code[79:75]};

    // ---------------------------------------------------------------------------
    // Tester: search sequence, then one threshold search by reads from rest
    // ---------------------------------------------------------------------------
    // Each port's threshold is bisected in sign and magnitude: the first read has no input and
    // its decision fixes the sign, then every magnitude bit is kept while the decision stays the
    // same as at zero.
    logic       tm_out = 1'b0, ena_out = 1'b0, wea_out = 1'b0, enb_out = 1'b0, web_out = 1'b0;
    logic [3:0] addrb_out = 4'd0;
    int         edges = 0;
    int         read_index = 0;
    logic [1:0] first, positive;
    logic [MAGNITUDE-1:0] kept [2];
    logic [MAGNITUDE-1:0] trial [2];

    assign drive = {tm_out, ena_out, wea_out, enb_out, web_out, addrb_out};

    initial begin
        first    = 2'b00;
        positive = 2'b11;
        kept[0]  = '0;
        kept[1]  = '0;
        trial[0] = '0;
        trial[1] = '0;
    end

    always @(posedge clkb)
        edges <= edges + 1;

    always @(negedge clkb) begin
        if (edges == TM_EDGE)
            tm_out <= 1'b1;

        if (edges == START_EDGE) begin
            {enb_out, web_out, addrb_out} <= {1'b1, 1'b1, 4'd15};
        end else if (edges == START_EDGE + 1) begin
            {enb_out, web_out, addrb_out} <= {1'b0, 1'b0, 4'd0};
        end

        // TM falls once the codes are final, and every later cycle reads on both ports
        if (edges == SEARCH_END) begin
            tm_out <= 1'b0;
            {ena_out, wea_out, enb_out, web_out} <= 4'b1010;
        end

        if (edges > SEARCH_END && read_index < READS) begin
            for (int port = 0; port < 2; port++) begin
                if (read_index == 0) begin
                    first[port]    <= decided[port];
                    positive[port] <= ~decided[port];
                    trial[port]    <= 1 << (MAGNITUDE - 1);
                end else begin
                    if (decided[port] == first[port])
                        kept[port] <= trial[port];
                    if (read_index < READS - 1)
                        trial[port] <= (decided[port] == first[port] ? trial[port] : kept[port])
                                       | (1 << (MAGNITUDE - 1 - read_index));
                end
            end
            read_index <= read_index + 1;
        end
    end

    // ---------------------------------------------------------------------------
    // Bitline charge: plates of binary-weighted capacitors on both lines of each port
    // ---------------------------------------------------------------------------
    // A plate on the true line that rises and one on the bar line that falls move the pair by equal
    // and opposite charges. The plates rest where the sign of the next read puts them, and step
    // while inject is high.
    logic [MAGNITUDE-1:0] step [2];
    logic [MAGNITUDE-1:0] true_line [2];

    always_comb begin
        for (int port = 0; port < 2; port++) begin
            step[port]      = inject && read_index > 0 && read_index < READS ? trial[port] : '0;
            true_line[port] = positive[port] ? step[port] : ~step[port];
        end
    end

    assign plates = {~true_line[1], true_line[1], ~true_line[0], true_line[0]};

endmodule
