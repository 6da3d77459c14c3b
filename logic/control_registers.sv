`timescale 1ns/1ps

// Register file written synchronously on REF.
module control_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write_enable,
    input  logic [1:0]  address,
    input  logic [19:0] data,
    output logic [19:0] fraction,
    output logic [4:0]  integer_part,
    output logic        override_enable,
    output logic [3:0]  override_band,
    output logic        duty_enable,
    output logic        offset_enable,
    output logic        word_written,
    output logic        recalibrate
);

    localparam logic [1:0] FRACTION_ADDRESS = 2'd0;
    localparam logic [1:0] INTEGER_ADDRESS = 2'd1;
    localparam logic [1:0] CONTROL_ADDRESS = 2'd2;
    localparam logic [4:0] INTEGER_RESET = 5'd20;

    logic override_change;

    assign override_change = write_enable && address == CONTROL_ADDRESS
                             && (data[0] != override_enable || data[4:1] != override_band);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fraction        <= '0;
            integer_part    <= INTEGER_RESET;
            override_enable <= 1'b0;
            override_band   <= '0;
            duty_enable     <= 1'b1;
            offset_enable   <= 1'b1;
            word_written    <= 1'b0;
            recalibrate     <= 1'b0;
        end else begin
            word_written <= write_enable && (address == FRACTION_ADDRESS || address == INTEGER_ADDRESS);
            recalibrate  <= (write_enable && address == INTEGER_ADDRESS) || override_change;

            if (write_enable) begin
                case (address)
                    FRACTION_ADDRESS: fraction <= data;
                    INTEGER_ADDRESS:  integer_part <= data[4:0];
                    CONTROL_ADDRESS: begin
                        override_enable <= data[0];
                        override_band   <= data[4:1];
                        duty_enable     <= data[5];
                        offset_enable   <= data[6];
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
