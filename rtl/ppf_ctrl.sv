// ---------------------------------------------------------------------------
// ppf_ctrl.sv  serial controller for phase order, taps, trim and band
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ppf_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       csn,
    input  logic       sdi,
    output logic       sdo,
    output logic       swap,
    output logic [3:1] sel,
    output logic [3:0] trim,
    output logic [ppf_band::BAND_LINES-1:0] band_en
);

    localparam logic [1:0] NOP   = 2'b00;
    localparam logic [1:0] SET   = 2'b01;
    localparam logic [1:0] STEP  = 2'b10;
    localparam logic [1:0] CLEAR = 2'b11;

    // NOP space: TRIM writes 0x10 to 0x1F, BAND writes 0x20 to 0x27, page
    // selects 0x28 and 0x29. The other frames act as NOP.
    localparam logic [3:0] TRIM_WRITE  = 4'b0001;
    localparam logic [4:0] BAND_WRITE  = 5'b00100;
    localparam logic [6:0] PAGE_SELECT = 7'b0010100;

    // settings 0 to 4, codes 5 to 7 reserved
    localparam logic [2:0] BAND_LAST = 3'd4;

    // code of nominal RC
    localparam logic [3:0] TRIM_NOMINAL = 4'd6;

    logic       reset_n;
    logic       frame_rst_n;
    logic [2:0] count;
    logic [6:0] received;
    logic [1:0] code;
    logic [3:0] prefix;
    logic [1:0] tap_field;
    logic [1:0] tap;
    logic [2:0] band_field;
    logic [2:0] band;
    logic       page;
    logic [6:0] readback;

    function automatic logic [3:1] decode(input logic [1:0] index);
        case (index)
            2'd1:    decode = 3'b001;
            2'd2:    decode = 3'b010;
            2'd3:    decode = 3'b100;
            default: decode = 3'b000;
        endcase
    endfunction

    // The resets pass through always_comb, which runs at time zero after the
    // flops' processes have started. A reset that is already low at time zero
    // (d_cosim applies its first inputs before then) still reaches them as an
    // edge in simulation. csn high ends any partial frame.
    always_comb begin
        reset_n     = rst_n;
        frame_rst_n = rst_n & ~csn;
    end

    // frame fields on the eighth bit (bit 0 is sdi itself)
    assign code      = received[6:5];
    assign prefix    = received[6:3];
    assign tap_field  = received[1:0];
    assign band_field = {received[1:0], sdi};

    // Tap is kept one-hot in flops, so the analog switch drive cannot glitch
    // when the tap changes. Its binary form serves the readback alone.
    assign tap = {sel[3] | sel[2], sel[3] | sel[1]};

    // shift in on rising sclk
    always_ff @(posedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            count    <= 3'd0;
            received <= 7'd0;
        end else begin
            count    <= count + 3'd1;
            received <= {received[5:0], sdi};
        end
    end

    // act on the eighth bit
    always_ff @(posedge sclk or negedge reset_n) begin
        if (!reset_n) begin
            swap <= 1'b0;
            sel  <= 3'b000;
            trim <= TRIM_NOMINAL;
        end else if (count == 3'd7) begin
            case (code)
                NOP:
                    if (prefix == TRIM_WRITE)
                        trim <= {received[2:0], sdi};
                SET: begin
                    swap <= sdi;
                    sel  <= decode(tap_field);
                end
                STEP:
                    sel <= decode((tap == 2'd3) ? 2'd1 : tap + 2'd1);
                CLEAR: begin
                    swap <= 1'b0;
                    sel  <= 3'b000;
                end
            endcase
        end
    end

    // BAND and readback page on the eighth bit
    // Enables only: the analog's local drive breaks each group before its short makes.
    always_ff @(posedge sclk or negedge reset_n) begin
        if (!reset_n) begin
            band    <= 3'd0;
            band_en <= ppf_band::band_enables(3'd0);
            page    <= 1'b0;
        end else if (count == 3'd7) begin
            if (received[6:2] == BAND_WRITE && band_field <= BAND_LAST) begin
                band    <= band_field;
                band_en <= ppf_band::band_enables(band_field);
            end
            if (received == PAGE_SELECT)
                page <= sdi;
        end
    end

    // Readback byte, MSB first, launched on falling sclk: {1'b0, trim, tap,
    // swap} on page 0 and {5'b0, band} on page 1. Bit 7 is always 0 and is
    // what the cleared register shows before the first falling edge. Bits
    // 6:0 are loaded on the falling edge after the first bit, when the state
    // cannot change until the eighth.
    always_ff @(negedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n)
            readback <= 7'd0;
        else if (count == 3'd1)
            readback <= page ? {4'd0, band} : {trim, tap, swap};
        else
            readback <= {readback[5:0], 1'b0};
    end

    assign sdo = readback[6];

endmodule
