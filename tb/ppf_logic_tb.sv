// ---------------------------------------------------------------------------
// ppf_logic_tb.sv  controller frames checked at the model's pads
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ppf_logic_tb;

    // -----------------------------------------------------------------------
    // Timing and source
    // -----------------------------------------------------------------------

    localparam real SCLK_NS       = 100.0;
    localparam real CSN_RISE_NS   = 50.0;
    localparam real IDLE_NS       = 150.0;
    localparam real RESET_NS      = 2000.0;
    localparam real PULSE_NS      = 20.0;
    localparam real SETTLE_NS     = 4000.0;
    localparam real SAMPLE_NS     = 2.0;
    localparam int  PERIODS       = 2;
    localparam real FREQUENCY     = 2.0e6;
    localparam real AMPLITUDE     = 0.05;
    localparam real PI            = 3.14159265358979;

    // Every stage of the model keeps the sequence it is given, so the other
    // one at the pads is numerical residue. The typical model puts the pads
    // 0.011 of a phasor from their own stage (the gate and the pad's 10 pF)
    // and at least 0.99 from any other stage.
    localparam real SEQUENCE_DB   = 20.0;
    localparam real TAP_TOLERANCE = 0.05;
    localparam real ISOLATION_DB  = 20.0;

    localparam logic [1:0] NOP   = 2'b00;
    localparam logic [1:0] SET   = 2'b01;
    localparam logic [1:0] STEP  = 2'b10;
    localparam logic [1:0] CLEAR = 2'b11;

    localparam logic [3:0] TRIM_WRITE  = 4'b0001;
    localparam logic [3:0] TRIM_RESET  = 4'd6;
    localparam logic [4:0] BAND_WRITE  = 5'b00100;
    localparam logic [6:0] PAGE_SELECT = 7'b0010100;
    localparam int         SETTINGS    = 5;

    // -----------------------------------------------------------------------
    // Controller and model
    // -----------------------------------------------------------------------

    logic       rst_n = 1'b0;
    logic       sclk  = 1'b0;
    logic       csn   = 1'b1;
    logic       sdi   = 1'b0;
    logic       sdo;
    logic       swap;
    logic [3:1] sel;
    logic [3:0] trim;
    logic [ppf_band::BAND_LINES-1:0] band_en;

    real in0, in90, in180, in270;
    real out0, out90, out180, out270;
    real pad0, pad90, pad180, pad270;

    ppf_ctrl ctrl (
        .rst_n (rst_n),
        .sclk  (sclk),
        .csn   (csn),
        .sdi   (sdi),
        .sdo   (sdo),
        .swap  (swap),
        .sel   (sel),
        .trim  (trim),
        .band_en (band_en)
    );

    // ppf_ctrl puts out band_en alone, and the pad checks hold in setting 0,
    // so the model stays in setting 0.
    ppf_model model (
        .in0    (in0),    .in90   (in90),   .in180  (in180),  .in270  (in270),
        .swap   (swap),
        .sel    (sel),
        .trim   (trim),
        .band   (3'd0),
        .out0   (out0),   .out90  (out90),  .out180 (out180), .out270 (out270),
        .pad0   (pad0),   .pad90  (pad90),  .pad180 (pad180), .pad270 (pad270)
    );

    // Positive sequence, in90 lagging in0. The model is small-signal and
    // counts its voltages from vcm, so the sources swing about 0.
    initial forever begin
        real angle;
        angle = 2.0 * PI * FREQUENCY * $realtime * 1.0e-9;
        in0   = AMPLITUDE * $cos(angle);
        in90  = AMPLITUDE * $cos(angle - PI / 2.0);
        in180 = AMPLITUDE * $cos(angle - PI);
        in270 = AMPLITUDE * $cos(angle - 3.0 * PI / 2.0);
        #0.5;
    end

    // -----------------------------------------------------------------------
    // Check count
    // -----------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;
    string step_label = "reset";

    function automatic void check(input bit passed, input string message);
        checks++;
        if (!passed) begin
            failures++;
            $display("tb: FAIL at %0.1f ns after %s: %s", $realtime, step_label, message);
        end
    endfunction

    // -----------------------------------------------------------------------
    // Band table
    // -----------------------------------------------------------------------
    // band_en of each setting as the text of a binary literal, MSB first, from
    // the memory file that logic.sh writes from design/band_table.csv with its
    // own reader. The string compare also catches a width or an unknown bit.

    string band_rows [SETTINGS];

    // Icarus 13 neither scans into an element of a string array nor gives its
    // length, so each row passes through band_row.
    string band_row;

    task automatic read_band_table();
        string path;
        int    file;
        if (!$value$plusargs("band_table=%s", path)) begin
            check(0, "no +band_table file");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            check(0, $sformatf("cannot open %s", path));
            return;
        end
        for (int setting = 0; setting < SETTINGS; setting++) begin
            band_row = "";
            check($fscanf(file, "%s", band_row) == 1, $sformatf("%s has no row for setting %0d", path, setting));
            check(band_row.len() == $bits(band_en),
                  $sformatf("setting %0d has %0d lines in %s, band_en has %0d", setting, band_row.len(), path,
                            $bits(band_en)));
            band_rows[setting] = band_row;
        end
        $fclose(file);
    endtask

    function automatic string band_text();
        return $sformatf("%b", band_en);
    endfunction

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------
    // Driven by the same pin events as the controller, bit by bit, so cut
    // frames, csn pulses and resets need no special case.

    logic       ref_swap;
    logic [1:0] ref_tap;
    logic [3:0] ref_trim;
    logic [2:0] ref_band;
    logic       ref_page;
    int         ref_count;
    logic [7:0] ref_received;
    logic [7:0] ref_readback;

    // state {page, band, trim, tap, swap}
    function automatic logic [10:0] execute(input logic [10:0] state, input logic [7:0] command);
        logic [1:0] tap;
        tap = state[2:1];
        case (command[7:6])
            SET:   return {state[10:3], command[2:0]};
            STEP:  return {state[10:3], (tap == 2'd3) ? 2'd1 : tap + 2'd1, state[0]};
            CLEAR: return {state[10:3], 3'b000};
            default:
                if (command[7:4] == TRIM_WRITE)
                    return {state[10:7], command[3:0], state[2:0]};
                else if (command[7:3] == BAND_WRITE && command[2:0] < SETTINGS)
                    return {state[10], command[2:0], state[6:0]};
                else if (command[7:1] == PAGE_SELECT)
                    return {command[0], state[9:0]};
                else
                    return state;
        endcase
    endfunction

    function automatic logic [7:0] ref_byte();
        return ref_page ? {5'd0, ref_band} : {1'b0, ref_trim, ref_tap, ref_swap};
    endfunction

    function automatic logic [3:1] one_hot(input logic [1:0] tap);
        return (tap == 2'd0) ? 3'b000 : 3'b001 << (tap - 2'd1);
    endfunction

    // A reset inside a frame starts the frame again, so the bits after it
    // read back the reset state, TRIM included.
    function automatic void ref_reset();
        ref_swap     = 1'b0;
        ref_tap      = 2'd0;
        ref_trim     = TRIM_RESET;
        ref_band     = 3'd0;
        ref_page     = 1'b0;
        ref_count    = 0;
        ref_received = 8'd0;
        ref_readback = ref_byte();
    endfunction

    function automatic void ref_select();
        ref_count    = 0;
        ref_received = 8'd0;
        ref_readback = ref_byte();
    endfunction

    // Returns the sdo level expected before this rising sclk edge.
    function automatic logic ref_clock(input logic bit_in);
        logic expected;
        expected     = ref_readback[7 - ref_count];
        ref_received = {ref_received[6:0], bit_in};
        ref_count++;
        if (ref_count == 8) begin
            {ref_page, ref_band, ref_trim, ref_tap, ref_swap}
                = execute({ref_page, ref_band, ref_trim, ref_tap, ref_swap}, ref_received);
            ref_count = 0;
        end
        return expected;
    endfunction

    // -----------------------------------------------------------------------
    // Pin tasks
    // -----------------------------------------------------------------------

    string read_bits;
    string expected_bits;

    task automatic check_state();
        check(swap === ref_swap && sel === one_hot(ref_tap) && trim === ref_trim,
              $sformatf("swap %b sel %b trim %b, expected swap %b sel %b trim %b",
                        swap, sel, trim, ref_swap, one_hot(ref_tap), ref_trim));
        check(band_text() == band_rows[ref_band],
              $sformatf("band_en %s, expected %s of setting %0d", band_text(), band_rows[ref_band], ref_band));
    endtask

    task automatic select();
        check(sdo === 1'b0, $sformatf("sdo %b before csn falls", sdo));
        csn = 1'b0;
        ref_select();
        read_bits     = "";
        expected_bits = "";
    endtask

    task automatic shift(input logic bit_in);
        logic expected;
        sdi = bit_in;
        #(SCLK_NS / 2.0);
        check_state();
        expected      = ref_clock(bit_in);
        read_bits     = {read_bits, $sformatf("%b", sdo)};
        expected_bits = {expected_bits, $sformatf("%b", expected)};
        sclk = 1'b1;
        #(SCLK_NS / 2.0);
        sclk = 1'b0;
    endtask

    // csn rises half a clock after the last bit, so a whole frame takes 1 us
    task automatic deselect();
        #(CSN_RISE_NS);
        csn = 1'b1;
        ref_count = 0;
        #(IDLE_NS);
        check(read_bits == expected_bits, $sformatf("sdo read %s, expected %s", read_bits, expected_bits));
        check(sdo === 1'b0, $sformatf("sdo %b while csn is high", sdo));
        check_state();
        sdi = 1'b0;
    endtask

    task automatic send_bits(input logic [7:0] command, input int bits);
        for (int index = 7; index > 7 - bits; index--)
            shift(command[index]);
    endtask

    task automatic frame(input string label, input logic [7:0] command);
        step_label = label;
        select();
        send_bits(command, 8);
        deselect();
    endtask

    // the first bits of a frame, then csn high
    task automatic cut_frame(input string label, input logic [7:0] command, input int bits);
        step_label = label;
        select();
        send_bits(command, bits);
        deselect();
    endtask

    function automatic logic [7:0] command_byte(input logic [1:0] code, input logic swap_bit = 1'b0,
                                                input logic [1:0] tap = 2'd0);
        return {code, 3'd0, tap, swap_bit};
    endfunction

    function automatic logic [7:0] trim_byte(input logic [3:0] value);
        return {TRIM_WRITE, value};
    endfunction

    function automatic logic [7:0] band_byte(input logic [2:0] value);
        return {BAND_WRITE, value};
    endfunction

    function automatic logic [7:0] page_byte(input logic value);
        return {PAGE_SELECT, value};
    endfunction

    // -----------------------------------------------------------------------
    // Model nodes
    // -----------------------------------------------------------------------
    // Index 4 * stage + phase, stage 0 being the pads. Stage 3 is the model's
    // output port. Stages 1 and 2 are read from the network that the model
    // solves, which lives in its package ppf_network.

    localparam int NODES = 16;

    real node [NODES];

    task automatic read_nodes();
        node[0]  = pad0;
        node[1]  = pad90;
        node[2]  = pad180;
        node[3]  = pad270;
        for (int stage = 1; stage <= 2; stage++)
            for (int phase = 0; phase < 4; phase++)
                node[4 * stage + phase] = ppf_network::voltage(ppf_network::output_net(stage), phase);
        node[12] = out0;
        node[13] = out90;
        node[14] = out180;
        node[15] = out270;
    endtask

    // -----------------------------------------------------------------------
    // Phasors
    // -----------------------------------------------------------------------
    // A node at A cos(wt + phi) reads A exp(j phi), from a DFT over whole
    // periods. The positive sequence (v0 + j v90 - v180 - j v270) / 4 is the
    // source's own order, in which each phase lags the one before it by 90
    // degrees; the negative sequence (v0 - j v90 - v180 + j v270) / 4 is the
    // image.

    real real_part [NODES];
    real imag_part [NODES];
    real pad_peak  [4];

    task automatic measure_phasors();
        int samples;
        samples = $rtoi(PERIODS / FREQUENCY * 1.0e9 / SAMPLE_NS + 0.5);
        for (int index = 0; index < NODES; index++) begin
            real_part[index] = 0.0;
            imag_part[index] = 0.0;
        end
        for (int phase = 0; phase < 4; phase++)
            pad_peak[phase] = 0.0;
        for (int count = 0; count < samples; count++) begin
            real angle;
            angle = 2.0 * PI * FREQUENCY * $realtime * 1.0e-9;
            read_nodes();
            for (int index = 0; index < NODES; index++) begin
                real_part[index] += 2.0 / samples * node[index] * $cos(angle);
                imag_part[index] -= 2.0 / samples * node[index] * $sin(angle);
            end
            for (int phase = 0; phase < 4; phase++)
                if (!($abs(node[phase]) <= pad_peak[phase]))
                    pad_peak[phase] = $abs(node[phase]);
            #(SAMPLE_NS);
        end
    endtask

    function automatic real magnitude(input real x, input real y);
        return $sqrt(x * x + y * y);
    endfunction

    function automatic real decibels(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // positive (sign 1) or negative (sign -1) sequence of one stage
    task automatic sequence_of(input int stage, input int sign, output real x, output real y);
        int base;
        base = 4 * stage;
        x = (real_part[base] - sign * imag_part[base + 1] - real_part[base + 2] + sign * imag_part[base + 3]) / 4.0;
        y = (imag_part[base] + sign * real_part[base + 1] - imag_part[base + 2] - sign * real_part[base + 3]) / 4.0;
    endtask

    // -----------------------------------------------------------------------
    // Pad checks
    // -----------------------------------------------------------------------

    task automatic check_pads();
        #(SETTLE_NS);
        measure_phasors();
        if (ref_tap == 2'd0)
            check_pads_off();
        else
            check_tap();
    endtask

    // Tap N: the sequence of the source (swap 0) or the image (swap 1) wins
    // at the pads by SEQUENCE_DB, and the pads carry stage N and no other.
    task automatic check_tap();
        real positive_x, positive_y, negative_x, negative_y, image_db;
        real pad_x, pad_y, stage_x, stage_y, error, own, nearest;
        int  sign;

        sequence_of(0, 1, positive_x, positive_y);
        sequence_of(0, -1, negative_x, negative_y);
        image_db = decibels(magnitude(negative_x, negative_y) / magnitude(positive_x, positive_y));
        if (ref_swap)
            check(image_db > SEQUENCE_DB, $sformatf("image at the pads %0.1f dB with swap 1", image_db));
        else
            check(image_db < -SEQUENCE_DB, $sformatf("image at the pads %0.1f dB with swap 0", image_db));

        sign    = ref_swap ? -1 : 1;
        nearest = 1.0e9;
        sequence_of(0, sign, pad_x, pad_y);
        for (int stage = 1; stage <= 3; stage++) begin
            sequence_of(stage, sign, stage_x, stage_y);
            error = magnitude(pad_x - stage_x, pad_y - stage_y) / magnitude(stage_x, stage_y);
            if (stage == ref_tap) begin
                own = error;
                check(error <= TAP_TOLERANCE, $sformatf("pads %0.4f from stage %0d, its own", error, stage));
            end else begin
                nearest = (error < nearest) ? error : nearest;
                check(error > TAP_TOLERANCE, $sformatf("pads %0.4f from stage %0d, another", error, stage));
            end
        end
        $display("tb: tap %0d swap %0d, pads %0.2f dB %0.1f deg, image %0.1f dB, %0.4f from own stage, %0.4f from nearest other",
                 ref_tap, ref_swap, decibels(magnitude(pad_x, pad_y) / AMPLITUDE),
                 $atan2(pad_y, pad_x) * 180.0 / PI, image_db, own, nearest);
    endtask

    // Tap 0: no pad sample in the window rises ISOLATION_DB near the source.
    task automatic check_pads_off();
        real limit;
        limit = AMPLITUDE * 10.0 ** (-ISOLATION_DB / 20.0);
        for (int phase = 0; phase < 4; phase++)
            check(pad_peak[phase] < limit,
                  $sformatf("pad %0d peaks at %0.3g V with tap 0", 90 * phase, pad_peak[phase]));
        $display("tb: tap 0 swap %0d, pads peak at %0.3g %0.3g %0.3g %0.3g V",
                 ref_swap, pad_peak[0], pad_peak[1], pad_peak[2], pad_peak[3]);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    // NOP space outside the TRIM, BAND and page frames, and BAND's reserved codes
    logic [7:0] reserved [9] = '{8'h2A, 8'h2F, 8'h30, 8'h3F, 8'h0F, 8'h01, 8'h25, 8'h26, 8'h27};

    task automatic check_fixed(input logic fixed_swap, input logic [3:1] fixed_sel, input logic [3:0] fixed_trim);
        check(swap === fixed_swap && sel === fixed_sel && trim === fixed_trim,
              $sformatf("swap %b sel %b trim %b, expected swap %b sel %b trim %b",
                        swap, sel, trim, fixed_swap, fixed_sel, fixed_trim));
    endtask

    task automatic check_band(input int setting);
        check(band_text() == band_rows[setting],
              $sformatf("band_en %s, expected %s of setting %0d", band_text(), band_rows[setting], setting));
    endtask

    task automatic check_read(input string expected);
        check(read_bits == expected, $sformatf("sdo read %s, expected %s", read_bits, expected));
    endtask

    initial begin
        read_band_table();
        ref_reset();
        #(RESET_NS);
        rst_n = 1'b1;
        #(IDLE_NS);
        check_fixed(1'b0, 3'b000, TRIM_RESET);
        check_band(0);

        // power-up state, then each tap with the source's order
        frame("NOP after reset", command_byte(NOP));
        check_pads();
        frame("SET swap 0 tap 1", command_byte(SET, 1'b0, 2'd1));
        check_pads();
        frame("STEP to 2", command_byte(STEP));
        check_pads();
        frame("STEP to 3", command_byte(STEP));
        check_pads();
        frame("STEP from 3 to 1", command_byte(STEP));
        check_pads();

        // every TRIM code, each read back by the next frame
        for (int value = 0; value < 16; value++)
            frame($sformatf("TRIM %0d", value), trim_byte(value));
        frame("NOP after TRIM 15", command_byte(NOP));

        // readback of two codes against fixed bits, tap 1 swap 0
        frame("TRIM 4'b1010", trim_byte(4'b1010));
        frame("NOP after TRIM 4'b1010", command_byte(NOP));
        check_read("01010010");
        frame("TRIM 4'b0101", trim_byte(4'b0101));
        frame("NOP after TRIM 4'b0101", command_byte(NOP));
        check_read("00101010");

        // reserved frames and cut TRIM frames change nothing
        frame("TRIM 4'b1001", trim_byte(4'b1001));
        frame("SET swap 1 tap 2", command_byte(SET, 1'b1, 2'd2));
        foreach (reserved[index])
            frame($sformatf("reserved 0x%02h", reserved[index]), reserved[index]);
        for (int bits = 1; bits < 8; bits++)
            cut_frame($sformatf("TRIM 0 cut after %0d bits", bits), trim_byte(4'd0), bits);
        check_fixed(1'b1, 3'b010, 4'b1001);
        check_pads();

        // CLEAR leaves TRIM
        frame("CLEAR with TRIM 4'b1001", command_byte(CLEAR));
        check_fixed(1'b0, 3'b000, 4'b1001);
        frame("NOP after CLEAR", command_byte(NOP));
        check_read("01001000");

        // BAND: each setting from each, read back on page 1, with swap, sel
        // and trim held at two states
        frame("TRIM 4'b1011", trim_byte(4'b1011));
        frame("SET swap 1 tap 3", command_byte(SET, 1'b1, 2'd3));
        frame("page 1", page_byte(1'b1));
        check_read("01011111");
        frame("NOP on page 1", command_byte(NOP));
        check_read("00000000");
        for (int from = 0; from < SETTINGS; from++)
            for (int to = 0; to < SETTINGS; to++) begin
                frame($sformatf("BAND %0d", from), band_byte(from));
                frame($sformatf("BAND %0d from %0d", to, from), band_byte(to));
                check_band(to);
                check_fixed(1'b1, 3'b100, 4'b1011);
            end
        check_pads();
        frame("NOP after BAND 4", command_byte(NOP));
        check_read("00000100");

        frame("SET swap 0 tap 1", command_byte(SET, 1'b0, 2'd1));
        frame("TRIM 4'b0100", trim_byte(4'b0100));
        for (int setting = 0; setting < SETTINGS; setting++) begin
            frame($sformatf("BAND %0d with swap 0 tap 1", setting), band_byte(setting));
            frame($sformatf("NOP after BAND %0d", setting), command_byte(NOP));
            check_read($sformatf("%b", 8'(setting)));
            check_band(setting);
            check_fixed(1'b0, 3'b001, 4'b0100);
        end
        check_pads();

        // reserved BAND codes and cut BAND and page frames change nothing
        frame("BAND 2", band_byte(3'd2));
        for (int value = SETTINGS; value < 8; value++)
            frame($sformatf("BAND %0d, reserved", value), band_byte(value));
        for (int bits = 1; bits < 8; bits++)
            cut_frame($sformatf("BAND 3 cut after %0d bits", bits), band_byte(3'd3), bits);
        for (int bits = 1; bits < 8; bits++)
            cut_frame($sformatf("page 0 cut after %0d bits", bits), page_byte(1'b0), bits);
        frame("NOP after reserved BAND codes", command_byte(NOP));
        check_read("00000010");
        check_band(2);
        check_fixed(1'b0, 3'b001, 4'b0100);

        // CLEAR leaves TRIM, BAND and the page
        frame("CLEAR with BAND 2", command_byte(CLEAR));
        check_band(2);
        check_fixed(1'b0, 3'b000, 4'b0100);
        frame("NOP after CLEAR with BAND 2", command_byte(NOP));
        check_read("00000010");

        // page 0 again, then TRIM 4'b1001 as before
        frame("page 0", page_byte(1'b0));
        check_read("00000010");
        frame("NOP on page 0", command_byte(NOP));
        check_read("00100000");
        frame("TRIM 4'b1001 again", trim_byte(4'b1001));
        frame("NOP after TRIM 4'b1001 again", command_byte(NOP));
        check_read("01001000");

        // frames cut by csn leave the state alone
        for (int bits = 1; bits < 8; bits++)
            cut_frame($sformatf("SET swap 1 tap 3 cut after %0d bits", bits), command_byte(SET, 1'b1, 2'd3), bits);
        for (int bits = 1; bits < 8; bits++)
            cut_frame($sformatf("CLEAR cut after %0d bits", bits), command_byte(CLEAR), bits);
        frame("NOP after cut frames", command_byte(NOP));

        // a csn pulse starts the frame again
        step_label = "csn pulse in SET swap 1 tap 3";
        select();
        send_bits(command_byte(SET, 1'b1, 2'd3), 3);
        csn = 1'b1;
        #(PULSE_NS);
        check(sdo === 1'b0, $sformatf("sdo %b during the csn pulse", sdo));
        csn = 1'b0;
        ref_select();
        send_bits(command_byte(STEP), 8);
        deselect();

        step_label = "csn pulse in CLEAR";
        select();
        send_bits(command_byte(CLEAR), 5);
        csn = 1'b1;
        #(PULSE_NS);
        csn = 1'b0;
        ref_select();
        send_bits(command_byte(CLEAR), 3);
        deselect();
        frame("NOP after csn pulses", command_byte(NOP));

        // the image order at every tap
        frame("SET swap 1 tap 2", command_byte(SET, 1'b1, 2'd2));
        check_pads();
        frame("STEP to 3 with swap 1", command_byte(STEP));
        check_pads();
        frame("STEP from 3 to 1 with swap 1", command_byte(STEP));
        check_pads();

        // tap 0 keeps swap, and STEP leaves 0 for 1
        frame("SET swap 1 tap 0", command_byte(SET, 1'b1, 2'd0));
        check_pads();
        frame("STEP from 0 to 1 with swap 1", command_byte(STEP));
        frame("NOP with swap 1 tap 1", command_byte(NOP));

        // reset in the middle of a frame clears the state, BAND and the page
        // included, and the frame
        frame("BAND 3 before reset", band_byte(3'd3));
        frame("page 1 before reset", page_byte(1'b1));
        frame("SET swap 0 tap 3", command_byte(SET, 1'b0, 2'd3));
        step_label = "reset in SET swap 1 tap 2";
        select();
        send_bits(command_byte(SET, 1'b1, 2'd2), 4);
        rst_n = 1'b0;
        #(PULSE_NS);
        ref_reset();
        check_state();
        check_fixed(1'b0, 3'b000, TRIM_RESET);
        check_band(0);
        check(sdo === 1'b0, $sformatf("sdo %b during reset", sdo));
        rst_n = 1'b1;
        send_bits(command_byte(SET, 1'b1, 2'd2) << 4, 4);
        deselect();
        frame("NOP after reset in a frame", command_byte(NOP));

        step_label = "reset in STEP, then SET swap 1 tap 3";
        select();
        send_bits(command_byte(STEP), 3);
        rst_n = 1'b0;
        #(PULSE_NS);
        ref_reset();
        rst_n = 1'b1;
        send_bits(command_byte(SET, 1'b1, 2'd3), 8);
        deselect();

        // CLEAR and the first STEP after it
        frame("CLEAR", command_byte(CLEAR));
        check_pads();
        frame("STEP from 0 to 1", command_byte(STEP));
        frame("NOP after STEP from 0", command_byte(NOP));

        $display("tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
