// ---------------------------------------------------------------------------
// ppf_reset_tb.sv  controller outputs under reset with unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ppf_reset_tb;

    localparam real CYCLE_NS       = 10.0;
    localparam real CHECK_NS       = 1.0;
    localparam int  UNKNOWN_CYCLES = 200;
    localparam int  RANDOM_CYCLES  = 5000;
    localparam int  SEED           = 1;

    localparam logic [3:0] TRIM_RESET = 4'd6;

    logic       rst_n = 1'b0;
    logic       sclk  = 1'bx;
    logic       csn   = 1'bx;
    logic       sdi   = 1'bx;
    logic       sdo;
    logic       swap;
    logic [3:1] sel;
    logic [3:0] trim;
    logic [ppf_band::BAND_LINES-1:0] band_en;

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

    int checks   = 0;
    int unknowns = 0;
    int unsigned seed = SEED;

    // setting 0's enables, MSB first, the first row of the memory file that
    // logic.sh writes from design/band_table.csv
    string band_reset;

    task automatic read_band_reset();
        string path;
        int    file;
        band_reset = "no band table";
        if ($value$plusargs("band_table=%s", path)) begin
            file = $fopen(path, "r");
            if (file != 0) begin
                if ($fscanf(file, "%s", band_reset) != 1)
                    band_reset = "no row";
                $fclose(file);
            end
        end
    endtask

    // Each output is tested on its own, because Icarus 13 reports
    // $isunknown of a concatenation as 1 even when every bit is known.
    task automatic check_outputs(input string phase);
        checks++;
        if ($isunknown(sdo) || $isunknown(swap) || $isunknown(sel) || $isunknown(trim) || $isunknown(band_en)
                || sdo !== 1'b0 || swap !== 1'b0 || sel !== 3'b000 || trim !== TRIM_RESET
                || $sformatf("%b", band_en) != band_reset) begin
            unknowns++;
            $display("tb: FAIL at %0.1f ns with %s inputs: sdo %b swap %b sel %b trim %b band_en %b, expected %s",
                     $realtime, phase, sdo, swap, sel, trim, band_en, band_reset);
        end
    endtask

    // one pin, drawn as 0, 1 or x
    function automatic logic draw();
        case ($urandom % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    initial begin
        read_band_reset();
        void'($urandom(seed));

        for (int cycle = 0; cycle < UNKNOWN_CYCLES; cycle++) begin
            #(CHECK_NS);
            check_outputs("unknown");
            #(CYCLE_NS - CHECK_NS);
        end

        // Each pin changes on its own, so sclk also sees edges from x and
        // to x while csn and sdi move.
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            case ($urandom % 3)
                0:       sclk = draw();
                1:       csn  = draw();
                default: sdi  = draw();
            endcase
            #(CHECK_NS);
            check_outputs("random");
            #(CYCLE_NS - CHECK_NS);
        end

        $display("tb: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
