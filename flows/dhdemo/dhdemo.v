module dhdemo(a,b,c,d,e,f,y1,y2,y3,y4,y5);
input a,b,c,d,e,f; output y1,y2,y3,y4,y5;
wire n1,n2,n3;
rsm_nor6_ls2_x1 u1(.A(a),.B(b),.C(c),.D(d),.E(e),.F(f),.Y(n1));
rsm_nor6_ls3_x2 u2(.A(a),.B(n1),.C(c),.D(d),.E(e),.F(f),.Y(n2));
rsm_nor6_ls2_x2 u3(.A(n2),.B(b),.C(c),.D(d),.E(e),.F(f),.Y(y1));
rsm_nor6_ls3_x1 u4(.A(a),.B(b),.C(n2),.D(d),.E(e),.F(f),.Y(n3));
assign y2 = ~(n1 & a);
assign y3 = n3 ^ b;
assign y4 = ~(n2 | c) ;
assign y5 = (a & b) | (c & n3);
endmodule
