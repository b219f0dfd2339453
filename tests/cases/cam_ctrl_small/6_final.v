module cam_ctrl (cal_fail,
    clk,
    ready,
    req,
    rflag,
    rst,
    rst_n,
    search,
    we,
    write,
    code);
 output cal_fail;
 input clk;
 output ready;
 output req;
 input rflag;
 output rst;
 input rst_n;
 input search;
 output we;
 input write;
 output [3:0] code;

 wire net1;
 wire \best[0] ;
 wire one;

 sky130_fd_sc_hd__buf_4 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \best[0]$_DFFE_PN0P_  (.D(search),
    .Q(\best[0] ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__and3_1 _10_ (.A(\best[0] ),
    .B(clk),
    .C(write),
    .X(req));
 sky130_fd_sc_hd__inv_1 _11_ (.A(\best[0] ),
    .Y(rst));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(one));
 sky130_fd_sc_hd__buf_2 _12_ (.A(one),
    .X(we));
endmodule
