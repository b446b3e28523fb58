function automatic logic [5:0] r_code (input logic [5:0] step);
    case (step)
        6'd0  : r_code = 6'd0;
        6'd1  : r_code = 6'd1;
        default: r_code = 6'd0;
    endcase
endfunction
