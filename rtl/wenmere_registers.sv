// Control and status registers
module wenmere_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        enable,
    output logic        relock_enable,
    output logic        dcc_enable,
    output logic        start,
    output logic [1:0]  nsel,
    output logic        band_override_enable,
    output logic [3:0]  band_override,
    output logic        gain_override_enable,
    output logic [3:0]  gain_override,
    output logic [9:0]  target_below,
    output logic [9:0]  target_above,
    input  logic        lock,
    input  logic        loss,
    input  logic        busy,
    input  logic        done,
    input  logic        failed,
    input  logic [2:0]  reason,
    input  logic        lock_timeout,
    input  logic        lock_above,
    input  logic [3:0]  band,
    input  logic [3:0]  gain,
    input  logic [1:0]  nsel_active,
    input  logic [12:0] search_count,
    input  logic [12:0] low_count,
    input  logic [12:0] high_count,
    input  logic [7:0]  window_error
);
    // The overrides, N and the targets are taken when a calibration starts.

    // Addresses
    localparam logic [4:0] CONTROL        = 5'h00;
    localparam logic [4:0] COMMAND        = 5'h01;
    localparam logic [4:0] NSEL           = 5'h02;
    localparam logic [4:0] OVERRIDE       = 5'h03;
    localparam logic [4:0] TARGET12_BELOW = 5'h04;
    localparam logic [4:0] TARGET20_ABOVE = 5'h09;
    localparam logic [4:0] STATUS         = 5'h0a;
    localparam logic [4:0] CODES          = 5'h0b;
    localparam logic [4:0] SEARCH_COUNT   = 5'h0c;
    localparam logic [4:0] LOW_COUNT      = 5'h0d;
    localparam logic [4:0] HIGH_COUNT     = 5'h0e;
    localparam logic [4:0] WINDOW_ERROR   = 5'h0f;

    // Accepted target range, in div4 edges over 128 reference cycles
    localparam logic [15:0] TARGET_MIN = 16'd32;
    localparam logic [15:0] TARGET_MAX = 16'd511;

    logic [2:0]  control;
    logic [9:0]  override;
    logic [9:0]  targets [0:5];
    logic        loss_sticky;
    logic        timeout_sticky;
    logic        write_error;
    logic        is_target;
    logic        target_in_range;
    logic        write_ok;
    logic [2:0]  target_index;
    logic [2:0]  below_index;
    logic [15:0] read_value;
    logic        nsel_valid;
    logic [15:0] window_error_wide;

    assign enable               = control[0];
    assign relock_enable        = control[1];
    assign dcc_enable           = control[2];
    assign band_override        = override[3:0];
    assign gain_override        = override[7:4];
    assign band_override_enable = override[8];
    assign gain_override_enable = override[9];

    // Pick the two targets of the selected N
    assign below_index  = (nsel == 2'b00) ? 3'd0 : (nsel == 2'b10) ? 3'd4 : 3'd2;
    assign target_below = targets[below_index];
    assign target_above = targets[below_index + 3'd1];

    // Validate the write
    assign is_target       = reg_addr >= TARGET12_BELOW && reg_addr <= TARGET20_ABOVE;
    assign target_index    = 3'(reg_addr - TARGET12_BELOW);
    assign target_in_range = reg_wdata >= TARGET_MIN && reg_wdata <= TARGET_MAX;
    assign nsel_valid = reg_wdata[1:0] != 2'b11;
    always_comb begin
        case (reg_addr)
            CONTROL, COMMAND, OVERRIDE: write_ok = 1'b1;
            NSEL:                       write_ok = nsel_valid;
            default:                    write_ok = is_target && target_in_range;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control     <= '0;
            nsel        <= 2'b01;
            override    <= 10'h088;
            targets[0]  <= 10'd74;
            targets[1]  <= 10'd74;
            targets[2]  <= 10'd99;
            targets[3]  <= 10'd99;
            targets[4]  <= 10'd124;
            targets[5]  <= 10'd124;
            start       <= 1'b0;
            loss_sticky <= 1'b0;
            timeout_sticky <= 1'b0;
            write_error <= 1'b0;
        end else begin
            start <= 1'b0;
            if (loss)
                loss_sticky <= 1'b1;
            if (lock_timeout)
                timeout_sticky <= 1'b1;

            if (reg_write && !write_ok) begin
                write_error <= 1'b1;
            end else if (reg_write) begin
                case (reg_addr)
                    CONTROL:  control  <= reg_wdata[2:0];
                    OVERRIDE: override <= reg_wdata[9:0];
                    COMMAND: begin
                        start <= reg_wdata[0] && control[0];
                        if (reg_wdata[1]) begin
                            loss_sticky    <= 1'b0;
                            timeout_sticky <= 1'b0;
                            write_error    <= 1'b0;
                        end
                    end
                    // A new N or target restarts a calibration in progress
                    NSEL: begin
                        nsel  <= reg_wdata[1:0];
                        start <= busy;
                    end
                    default: begin
                        targets[target_index] <= reg_wdata[9:0];
                        start                 <= busy;
                    end
                endcase
            end
        end
    end

    // Read back one cycle after the address
    assign window_error_wide = {{8{window_error[7]}}, window_error};
    always_comb begin
        case (reg_addr)
            CONTROL:      read_value = {13'b0, control};
            NSEL:         read_value = {14'b0, nsel};
            OVERRIDE:     read_value = {6'b0, override};
            STATUS:       read_value = {5'b0, timeout_sticky, lock_above, write_error, busy, reason, failed, done,
                                        loss_sticky, lock};
            CODES:        read_value = {6'b0, nsel_active, gain, band};
            SEARCH_COUNT: read_value = {3'b0, search_count};
            LOW_COUNT:    read_value = {3'b0, low_count};
            HIGH_COUNT:   read_value = {3'b0, high_count};
            WINDOW_ERROR: read_value = window_error_wide;
            default:      read_value = is_target ? {6'b0, targets[target_index]} : 16'h0000;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end
endmodule
