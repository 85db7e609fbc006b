// ---------------------------------------------------------------------------
// ppf_ctrl.sv  serial controller for phase order, taps and trim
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
    output logic [3:0] trim
);

    localparam logic [1:0] NOP   = 2'b00;
    localparam logic [1:0] SET   = 2'b01;
    localparam logic [1:0] STEP  = 2'b10;
    localparam logic [1:0] CLEAR = 2'b11;

    // TRIM writes use frames 0x10 to 0x1F of the NOP space. Frames 0x20 to
    // 0x3F stay free for the BAND register and act as NOP until then.
    localparam logic [3:0] TRIM_WRITE = 4'b0001;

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
    assign tap_field = received[1:0];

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

    // Readback byte {1'b0, trim, tap, swap}, MSB first, launched on falling sclk.
    // Bit 7 is always 0 and is what the cleared register shows before the
    // first falling edge. Bits 6:0 are loaded on the falling edge after the
    // first bit, when the state cannot change until the eighth.
    always_ff @(negedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n)
            readback <= 7'd0;
        else if (count == 3'd1)
            readback <= {trim, tap, swap};
        else
            readback <= {readback[5:0], 1'b0};
    end

    assign sdo = readback[6];

endmodule
