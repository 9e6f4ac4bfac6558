module top(a,b,c,d,e,f,y1,y2,y3,y4);
input a,b,c,d,e,f; output y1,y2,y3,y4;
wire n1,n2;
rsm_nor6_ls2_x1 u1(.A(a),.B(b),.C(c),.D(d),.E(e),.F(f),.Y(n1));
rsm_nor6_ls3_x2 u2(.A(a),.B(n1),.C(c),.D(d),.E(e),.F(f),.Y(n2));
rsm_nor6_ls2_x2 u3(.A(n2),.B(b),.C(c),.D(d),.E(e),.F(f),.Y(y1));
rsm_nor6_ls3_x1 u4(.A(a),.B(b),.C(n2),.D(d),.E(e),.F(f),.Y(y2));
sg13g2_inv_1 i1(.A(n1),.Y(y3));
sg13g2_nand2_1 i2(.A(n2),.B(a),.Y(y4));
endmodule
