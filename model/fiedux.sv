// ---------------------------------------------------------------------------
// fiedux.sv : real-number model of the Fiedux macro
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module fiedux (
    input  logic        clka,
    input  logic        ena,
    input  logic        wea,
    input  logic [3:0]  addra,
    input  logic [15:0] dina,
    output logic [15:0] douta,
    input  logic        clkb,
    input  logic        enb,
    input  logic        web,
    input  logic [3:0]  addrb,
    input  logic [15:0] dinb,
    output logic [15:0] doutb,
    input  logic        tm,
    input  logic        rstn
);

    localparam int ROWS       = 16;
    localparam int COLUMNS    = 16;
    localparam int AMPLIFIERS = 32;
    localparam int NAMES      = 16 + AMPLIFIERS;

    // ---------------------------------------------------------------------------
    // Block parameters, one set for each port
    // ---------------------------------------------------------------------------
    string corner;
    real   tck;
    real   t_clk_sae    [0:1];
    real   t_sae_fall   [0:1];
    real   resolve_t100 [0:1];
    real   resolve_tau  [0:1];
    real   t_out        [0:1];
    real   split        [0:1];
    real   trim_step    [0:1];
    real   offset       [0:AMPLIFIERS-1];
    logic  ready = 1'b0;

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Decimal number with optional sign, fraction and exponent
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_word(string text);
        for (int i = 0; i < text.len(); i++)
            if (!(is_digit(text[i]) || (text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")
                  || text[i] == "_" || text[i] == "-" || text[i] == "."))
                return 0;
        return text.len() > 0;
    endfunction

    initial begin : read_parameters
        string names [0:NAMES-1];
        real   numbers [0:NAMES-1];
        bit    seen [0:NAMES-1];
        string path, line, name, value, extra;
        int    file, items, number, found, hash;
        string port_names [0:1];

        port_names[0] = "a";
        port_names[1] = "b";
        names[0] = "corner";
        names[1] = "tck_ns";
        for (int p = 0; p < 2; p++) begin
            names[2 + p]  = {"t_clk_sae_", port_names[p], "_ns"};
            names[4 + p]  = {"resolve_t100_", port_names[p], "_ns"};
            names[6 + p]  = {"resolve_tau_", port_names[p], "_ns"};
            names[8 + p]  = {"t_out_", port_names[p], "_ns"};
            names[10 + p] = {"split_", port_names[p], "_mv"};
            names[12 + p] = {"trim_step_", port_names[p], "_mv"};
            names[14 + p] = {"t_sae_fall_", port_names[p], "_ns"};
            for (int c = 0; c < COLUMNS; c++)
                names[16 + COLUMNS * p + c] = $sformatf("offset_%s%0d_mv", port_names[p], c);
        end
        for (int n = 0; n < NAMES; n++) seen[n] = 0;

        if (!$value$plusargs("fiedux_params=%s", path))
            $fatal(1, "fiedux: no parameter file, give +fiedux_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fiedux: parameter file %s cannot be opened", path);

        // name value lines
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            hash = -1;
            for (int i = 0; i < line.len() && hash < 0; i++)
                if (line[i] == "#") hash = i;
            if (hash >= 0) line = line.substr(0, hash - 1);
            name = "";
            value = "";
            extra = "";
            items = $sscanf(line, "%s %s %s", name, value, extra);
            if (items <= 0 || name == "") continue;
            if (items != 2)
                $fatal(1, "fiedux: parameter file %s line %0d is not 'name value': %s", path, number, line);

            found = -1;
            for (int n = 0; n < NAMES; n++)
                if (names[n] == name) found = n;
            if (found < 0)
                $fatal(1, "fiedux: parameter file %s line %0d has the unknown name %s", path, number, name);
            if (seen[found])
                $fatal(1, "fiedux: parameter file %s line %0d gives %s a second time", path, number, name);
            if (found == 0 ? !is_word(value) : !is_number(value))
                $fatal(1, "fiedux: parameter file %s line %0d gives %s the value '%s', not a %s", path, number,
                       name, value, found == 0 ? "word" : "number");
            seen[found] = 1;
            if (found == 0)
                corner = value;
            else
                void'($sscanf(value, "%f", numbers[found]));
        end
        $fclose(file);

        for (int n = 0; n < NAMES; n++)
            if (!seen[n])
                $fatal(1, "fiedux: parameter file %s does not give %s", path, names[n]);

        tck = numbers[1];
        for (int p = 0; p < 2; p++) begin
            t_clk_sae[p]    = numbers[2 + p];
            resolve_t100[p] = numbers[4 + p];
            resolve_tau[p]  = numbers[6 + p];
            t_out[p]        = numbers[8 + p];
            split[p]        = numbers[10 + p];
            trim_step[p]    = numbers[12 + p];
            t_sae_fall[p]   = numbers[14 + p];
        end
        for (int k = 0; k < AMPLIFIERS; k++)
            offset[k] = numbers[16 + k];

        if (tck <= 0)
            $fatal(1, "fiedux: parameter file %s gives tck_ns %0g, which is not positive", path, tck);
        for (int p = 0; p < 2; p++)
            if (t_clk_sae[p] < 0 || t_sae_fall[p] < 0 || resolve_tau[p] < 0 || t_out[p] < 0 || split[p] <= 0 ||
                trim_step[p] <= 0)
                $fatal(1, "fiedux: parameter file %s gives port %s a negative delay or a split or step that is not positive",
                       path, port_names[p]);

        $display("fiedux: corner %s, tck %0.3f ns, parameters from %s", corner, tck, path);

        // Set through the NBA region so that every process is waiting on it at time 0
        ready <= 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Time in integer picoseconds
    // ---------------------------------------------------------------------------
    function automatic longint picoseconds(real ns);
        return ns < 0 ? -$rtoi(-ns * 1000.0 + 0.5) : $rtoi(ns * 1000.0 + 0.5);
    endfunction

    function automatic longint now_ps();
        return picoseconds($realtime);
    endfunction

    // t_resolve(v) = resolve_t100 + resolve_tau ln(100 / |v|)
    function automatic real t_resolve(int port, real v);
        real resolve;
        resolve = resolve_t100[port] + resolve_tau[port] * $ln(100.0 / (v < 0 ? -v : v));
        // Clamped because a split far above 100 mV would give a negative delay
        return resolve < 0 ? 0.0 : resolve;
    endfunction

    // ---------------------------------------------------------------------------
    // Trim logic
    // ---------------------------------------------------------------------------
    logic [AMPLIFIERS-1:0] sensed = 'x;
    logic [159:0]          trim_code;
    logic [15:0]           trim_word;
    logic                  trim_select;

    trim_logic trim (
        .clkb     (clkb),
        .tm       (tm),
        .rstn     (rstn),
        .enb      (enb),
        .web      (web),
        .addrb    (addrb),
        .dinb     (dinb),
        .decision (sensed),
        .code     (trim_code),
        .word     (trim_word),
        .select   (trim_select)
    );

    // ---------------------------------------------------------------------------
    // Array and port cycles
    // ---------------------------------------------------------------------------
    logic [15:0] memory [0:ROWS-1];
    logic [15:0] stored [0:1];
    logic [3:0]  row [0:1];
    logic [1:0]  reading   = 2'b00;
    logic [1:0]  writing   = 2'b00;
    logic [1:0]  undefined = 2'b00;
    logic [1:0]  test      = 2'b00;
    logic [1:0]  fire      = 2'b00;
    logic [1:0]  falling   = 2'b00;
    logic        a_on_clkb = 1'b0;

    // A read that meets a write of the same row on the other port, in either order within one
    // timestep, leaves the reading port's DOUT undefined.
    task automatic access(input int port, input logic enable, input logic write, input logic [3:0] address,
                          input logic [15:0] data);
        if (enable !== 1'b1) return;
        row[port] = address;
        if (write === 1'b1) begin
            memory[address] <= data;
            writing[port] = 1'b1;
            if (reading[1 - port] && row[1 - port] == address) undefined[1 - port] = 1'b1;
        end else begin
            reading[port]   = 1'b1;
            stored[port]    = memory[address];
            undefined[port] = writing[1 - port] && row[1 - port] == address;
            test[port]      = 1'b0;
            fire[port]      = ~fire[port];
        end
    endtask

    task automatic fall(input int port);
        reading[port] = 1'b0;
        writing[port] = 1'b0;
        falling[port] = ~falling[port];
    endtask

    always @(posedge clka) if (ready && tm === 1'b0) begin
        a_on_clkb = 1'b0;
        access(0, ena, wea, addra, dina);
    end

    always @(posedge clkb) if (ready) begin
        if (tm === 1'b1) begin
            a_on_clkb = 1'b1;
            undefined = 2'b00;
            test      = 2'b11;
            fire      = ~fire;
        end else begin
            access(1, enb, web, addrb, dinb);
        end
    end

    always @(negedge clka) if (!a_on_clkb) fall(0);

    always @(negedge clkb) begin
        fall(1);
        if (a_on_clkb) fall(0);
    end

    // ---------------------------------------------------------------------------
    // Sense amplifiers and output latches
    // ---------------------------------------------------------------------------
    for (genvar k = 0; k < AMPLIFIERS; k++) begin : amplifier
        localparam int PORT   = k / COLUMNS;
        localparam int COLUMN = k % COLUMNS;

        int     code;
        real    threshold, v, settle;
        logic   data, q;
        logic   waiting = 1'b0;
        int     ticket  = 0;
        int     due     = 0;
        longint decide_ps, output_ps;

        always @(fire[PORT]) begin
            code      = $signed(trim_code[5*k +: 5]);
            threshold = offset[k] + trim_step[PORT] * code;
            data      = stored[PORT][COLUMN];
            if (test[PORT])
                v = -threshold;
            else
                v = (data === 1'b0 ? -split[PORT] : split[PORT]) - threshold;
            q = $isunknown(trim_code[5*k +: 5]) || !test[PORT] && $isunknown(data) ? 1'bx : v > 0;

            ticket++;
            waiting = 1'b1;
            if (v != 0) begin
                settle    = t_clk_sae[PORT] + t_resolve(PORT, v);
                decide_ps = now_ps() + picoseconds(settle);
                output_ps = picoseconds(settle + t_out[PORT]) - picoseconds(settle);
                due <= #(picoseconds(settle) / 1000.0) ticket;
            end else begin
                decide_ps = 64'h7fff_ffff_ffff_ffff;
            end
        end

        // Sense enable falls t_sae_fall after the falling clock edge, and an amplifier still
        // undecided then is reset. A decision due in the same timestep stands.
        always @(falling[PORT])
            if (waiting && decide_ps > now_ps() + picoseconds(t_sae_fall[PORT])) waiting = 1'b0;

        always @(due) if (waiting && due == ticket) begin
            waiting = 1'b0;
            sensed[k] <= #(output_ps / 1000.0) (undefined[PORT] ? 1'bx : q);
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------
    logic        select_out = 1'bx;
    logic [15:0] word_out   = 'x;

    always @(trim_select or trim_word or ready) if (ready) begin
        select_out <= #(t_out[1]) trim_select;
        word_out   <= #(t_out[1]) trim_word;
    end

    assign douta = sensed[15:0];

    for (genvar c = 0; c < COLUMNS; c++) begin : selector
        assign doutb[c] = select_out ? word_out[c] : sensed[COLUMNS + c];
    end

endmodule
