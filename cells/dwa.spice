* dwa, generated from rtl/dwa.sv by 'make -f rtl/dwa.mk dwa' (yosys to sg13g2 standard cells)
* do not edit: change the rtl and regenerate
* 124 cells

.subckt dwa t2 t4 t6 s1 s2 s3 p2 rst_n sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 vdd vss
x0 n042 t2 t6 vdd vss sg13g2_xor2_1
x1 n043 n042 t4 vdd vss sg13g2_and2_1
x2 n044 t2 t6 n043 vdd vss sg13g2_a21oi_1
x3 n045 s2 s1 vdd vss sg13g2_xor2_1
x4 n046 s3 n045 vdd vss sg13g2_nor2b_1
x5 n047 n046 vdd vss sg13g2_inv_1
x6 n048 s2 s1 n047 vdd vss sg13g2_o21ai_1
x7 n049 n048 vdd vss sg13g2_inv_1
x8 n050 t4 n042 vdd vss sg13g2_xnor2_1
x9 n051 n050 n049 vdd vss sg13g2_nor2_1
x10 n052 n051 vdd vss sg13g2_inv_1
x11 sb7 n044 n052 vdd vss sg13g2_nor2_1
x12 n053 n044 vdd vss sg13g2_inv_1
x13 n054 n053 n051 vdd vss sg13g2_nor2_1
x14 sb3 n054 vdd vss sg13g2_inv_1
x15 n055 ptr1 vdd vss sg13g2_inv_1
x16 n056 n049 n050 vdd vss sg13g2_nand2_1
x17 n057 n056 vdd vss sg13g2_inv_1
x18 n058 n051 n057 vdd vss sg13g2_nor2_1
x19 n059 n058 vdd vss sg13g2_inv_1
x20 n060 n055 n059 vdd vss sg13g2_nor2_1
x21 n061 ptr0 vdd vss sg13g2_inv_1
x22 n062 s3 n045 vdd vss sg13g2_xnor2_1
x23 n063 n062 vdd vss sg13g2_inv_1
x24 n064 n061 n063 vdd vss sg13g2_nor2_1
x25 n065 n059 n055 vdd vss sg13g2_nand2_1
x26 n066 n065 n064 n060 vdd vss sg13g2_a21oi_1
x27 n067 sb7 vdd vss sg13g2_inv_1
x28 n068 n067 sb3 vdd vss sg13g2_nand2_1
x29 n069 ptr2 n068 vdd vss sg13g2_xnor2_1
x30 n070 n069 n066 vdd vss sg13g2_nor2b_1
x31 n071 n066 n069 vdd vss sg13g2_nor2b_1
x32 n072 n070 n071 vdd vss sg13g2_nor2_1
x33 n073 n072 vdd vss sg13g2_inv_1
x34 n074 ptr3 vdd vss sg13g2_inv_1
x35 n075 n067 n074 vdd vss sg13g2_nand2_1
x36 n076 sb7 ptr3 vdd vss sg13g2_nand2_1
x37 n077 n068 ptr2 vdd vss sg13g2_nor2b_1
x38 n078 n077 n071 vdd vss sg13g2_nor2_1
x39 n079 n078 n076 vdd vss sg13g2_nand2_1
x40 n080 n079 n075 vdd vss sg13g2_nand2_1
x41 n081 n080 vdd vss sg13g2_inv_1
x42 n082 n060 vdd vss sg13g2_inv_1
x43 n083 n082 n065 vdd vss sg13g2_nand2_1
x44 n084 n064 n083 vdd vss sg13g2_xnor2_1
x45 n085 ptr0 n062 vdd vss sg13g2_nor2_1
x46 n086 n085 n064 vdd vss sg13g2_nor2_1
x47 n087 n083 n086 n084 vdd vss sg13g2_a21oi_1
x48 n088 n073 n087 vdd vss sg13g2_nand2_1
x49 n089 n078 n067 vdd vss sg13g2_nand2_1
x50 n090 ptr3 n089 vdd vss sg13g2_nor2_1
x51 n091 n090 vdd vss sg13g2_inv_1
x52 n092 n091 n088 n081 vdd vss sg13g2_a21oi_1
x53 n093 n092 vdd vss sg13g2_inv_1
x54 n094 n088 vdd vss sg13g2_inv_1
x55 n095 n087 n073 vdd vss sg13g2_nor2_1
x56 n096 n095 n094 vdd vss sg13g2_nor2_1
x57 n000_2 n073 n080 n096 n093 vdd vss sg13g2_a22oi_1
x58 n097 n084 vdd vss sg13g2_inv_1
x59 n098 n086 n092 vdd vss sg13g2_nor2_1
x60 n000_1 n097 n098 vdd vss sg13g2_xnor2_1
x61 n000_0 n086 n092 vdd vss sg13g2_xnor2_1
x62 n005 n076 n078 n081 vdd vss sg13g2_o21ai_1
x63 n006 n005 n091 vdd vss sg13g2_nand2_1
x64 n007 n006 vdd vss sg13g2_inv_1
x65 n008 n088 n007 vdd vss sg13g2_nor2_1
x66 n000_3 n080 n088 n008 vdd vss sg13g2_a21oi_1
x67 n009 n072 n007 vdd vss sg13g2_nor2_1
x68 n010 n009 vdd vss sg13g2_inv_1
x69 n011 n084 n010 vdd vss sg13g2_nor2_1
x70 n012 ptr1 ptr0 ptr2 vdd vss sg13g2_nor3_1
x71 n013 n074 n012 vdd vss sg13g2_nor2_1
x72 n014 n013 n093 vdd vss sg13g2_nand2b_1
x73 sa8 n080 n011 n014 vdd vss sg13g2_o21ai_1
x74 sb8 n063 n067 vdd vss sg13g2_nor2_1
x75 sa7 n067 n078 ptr3 n008 vdd vss sg13g2_a22oi_1
x76 n015 n083 vdd vss sg13g2_inv_1
x77 n016 n015 n086 vdd vss sg13g2_nand2_1
x78 n017 n016 n073 vdd vss sg13g2_nor2_1
x79 n018 ptr1 ptr2 ptr3 vdd vss sg13g2_a21oi_1
x80 n019 n061 n074 vdd vss sg13g2_nand2_1
x81 n020 n018 n019 vdd vss sg13g2_nand2b_1
x82 n021 n017 n091 n020 vdd vss sg13g2_o21ai_1
x83 sa6 n021 n080 vdd vss sg13g2_nand2_1
x84 sb5 n044 n057 vdd vss sg13g2_nor2_1
x85 sb6 sb5 n062 sb7 vdd vss sg13g2_a21o_1
x86 n022 n097 n073 vdd vss sg13g2_nor2_1
x87 n023 n089 n022 n018 vdd vss sg13g2_o21ai_1
x88 n024 n091 n017 vdd vss sg13g2_nand2_1
x89 sa5 n024 n080 n023 vdd vss sg13g2_nand3_1
x90 n025 n007 n022 vdd vss sg13g2_nand2_1
x91 n026 ptr2 ptr3 vdd vss sg13g2_nor2_1
x92 n027 n026 vdd vss sg13g2_inv_1
x93 n028 ptr1 n019 n027 vdd vss sg13g2_o21ai_1
x94 n029 n095 n091 n028 vdd vss sg13g2_o21ai_1
x95 sa4 n025 n080 n029 vdd vss sg13g2_nand3_1
x96 n030 n062 n058 vdd vss sg13g2_nor2_1
x97 sb4 n054 n030 n067 vdd vss sg13g2_o21ai_1
x98 n031 n091 n095 n026 n010 vdd vss sg13g2_a22oi_1
x99 sa3 n031 n080 vdd vss sg13g2_nand2_1
x100 n032 n055 n061 n026 vdd vss sg13g2_o21ai_1
x101 n033 n073 n016 vdd vss sg13g2_nand2_1
x102 n034 n033 n007 vdd vss sg13g2_nor2_1
x103 n035 n091 n072 n081 vdd vss sg13g2_a21oi_1
x104 sa2 n032 n034 n035 vdd vss sg13g2_o21ai_1
x105 sb2 n063 n057 n054 vdd vss sg13g2_o21ai_1
x106 n036 n026 n055 vdd vss sg13g2_nand2_1
x107 n037 n091 n033 n081 vdd vss sg13g2_a21oi_1
x108 sa1 n036 n011 n037 vdd vss sg13g2_o21ai_1
x109 sb1 n057 n044 vdd vss sg13g2_nand2_1
x110 n038 n094 n090 vdd vss sg13g2_nand2_1
x111 n039 n038 n074 n012 vdd vss sg13g2_nand3_1
x112 n040 n073 n083 n086 vdd vss sg13g2_nand3_1
x113 n041 n040 n006 n093 vdd vss sg13g2_o21ai_1
x114 sa0 n041 n039 vdd vss sg13g2_nand2_1
x115 sb0 n030 n054 vdd vss sg13g2_nand2_1
x116 n001 p2 vdd vss sg13g2_inv_1
x117 n002 n001 vdd vss sg13g2_buf_1
x118 n003 n001 vdd vss sg13g2_buf_1
x119 n004 n001 vdd vss sg13g2_buf_1
x120 ptr0 n004 n000_0 rst_n vdd vss sg13g2_dfrbpq_1
x121 ptr1 n002 n000_1 rst_n vdd vss sg13g2_dfrbpq_1
x122 ptr2 n003 n000_2 rst_n vdd vss sg13g2_dfrbpq_1
x123 ptr3 n001 n000_3 rst_n vdd vss sg13g2_dfrbpq_1

* wire loads, 2 fF plus 1 fF per pin
xw_n000_0 n000_0 vss cparasitic c=4f
xw_n000_1 n000_1 vss cparasitic c=4f
xw_n000_2 n000_2 vss cparasitic c=4f
xw_n000_3 n000_3 vss cparasitic c=4f
xw_n001 n001 vss cparasitic c=7f
xw_n002 n002 vss cparasitic c=4f
xw_n003 n003 vss cparasitic c=4f
xw_n004 n004 vss cparasitic c=4f
xw_n005 n005 vss cparasitic c=4f
xw_n006 n006 vss cparasitic c=5f
xw_n007 n007 vss cparasitic c=7f
xw_n008 n008 vss cparasitic c=5f
xw_n009 n009 vss cparasitic c=4f
xw_n010 n010 vss cparasitic c=5f
xw_n011 n011 vss cparasitic c=5f
xw_n012 n012 vss cparasitic c=5f
xw_n013 n013 vss cparasitic c=4f
xw_n014 n014 vss cparasitic c=4f
xw_n015 n015 vss cparasitic c=4f
xw_n016 n016 vss cparasitic c=5f
xw_n017 n017 vss cparasitic c=5f
xw_n018 n018 vss cparasitic c=5f
xw_n019 n019 vss cparasitic c=5f
xw_n020 n020 vss cparasitic c=4f
xw_n021 n021 vss cparasitic c=4f
xw_n022 n022 vss cparasitic c=5f
xw_n023 n023 vss cparasitic c=4f
xw_n024 n024 vss cparasitic c=4f
xw_n025 n025 vss cparasitic c=4f
xw_n026 n026 vss cparasitic c=7f
xw_n027 n027 vss cparasitic c=4f
xw_n028 n028 vss cparasitic c=4f
xw_n029 n029 vss cparasitic c=4f
xw_n030 n030 vss cparasitic c=5f
xw_n031 n031 vss cparasitic c=4f
xw_n032 n032 vss cparasitic c=4f
xw_n033 n033 vss cparasitic c=5f
xw_n034 n034 vss cparasitic c=4f
xw_n035 n035 vss cparasitic c=4f
xw_n036 n036 vss cparasitic c=4f
xw_n037 n037 vss cparasitic c=4f
xw_n038 n038 vss cparasitic c=4f
xw_n039 n039 vss cparasitic c=4f
xw_n040 n040 vss cparasitic c=4f
xw_n041 n041 vss cparasitic c=4f
xw_n042 n042 vss cparasitic c=5f
xw_n043 n043 vss cparasitic c=4f
xw_n044 n044 vss cparasitic c=7f
xw_n045 n045 vss cparasitic c=5f
xw_n046 n046 vss cparasitic c=4f
xw_n047 n047 vss cparasitic c=4f
xw_n048 n048 vss cparasitic c=4f
xw_n049 n049 vss cparasitic c=5f
xw_n050 n050 vss cparasitic c=5f
xw_n051 n051 vss cparasitic c=6f
xw_n052 n052 vss cparasitic c=4f
xw_n053 n053 vss cparasitic c=4f
xw_n054 n054 vss cparasitic c=7f
xw_n055 n055 vss cparasitic c=7f
xw_n056 n056 vss cparasitic c=4f
xw_n057 n057 vss cparasitic c=7f
xw_n058 n058 vss cparasitic c=5f
xw_n059 n059 vss cparasitic c=5f
xw_n060 n060 vss cparasitic c=5f
xw_n061 n061 vss cparasitic c=6f
xw_n062 n062 vss cparasitic c=7f
xw_n063 n063 vss cparasitic c=6f
xw_n064 n064 vss cparasitic c=6f
xw_n065 n065 vss cparasitic c=5f
xw_n066 n066 vss cparasitic c=5f
xw_n067 n067 vss cparasitic c=9f
xw_n068 n068 vss cparasitic c=5f
xw_n069 n069 vss cparasitic c=5f
xw_n070 n070 vss cparasitic c=4f
xw_n071 n071 vss cparasitic c=5f
xw_n072 n072 vss cparasitic c=6f
xw_n073 n073 vss cparasitic c=10f
xw_n074 n074 vss cparasitic c=7f
xw_n075 n075 vss cparasitic c=4f
xw_n076 n076 vss cparasitic c=5f
xw_n077 n077 vss cparasitic c=4f
xw_n078 n078 vss cparasitic c=7f
xw_n079 n079 vss cparasitic c=4f
xw_n080 n080 vss cparasitic c=11f
xw_n081 n081 vss cparasitic c=7f
xw_n082 n082 vss cparasitic c=4f
xw_n083 n083 vss cparasitic c=7f
xw_n084 n084 vss cparasitic c=6f
xw_n085 n085 vss cparasitic c=4f
xw_n086 n086 vss cparasitic c=8f
xw_n087 n087 vss cparasitic c=5f
xw_n088 n088 vss cparasitic c=7f
xw_n089 n089 vss cparasitic c=5f
xw_n090 n090 vss cparasitic c=5f
xw_n091 n091 vss cparasitic c=11f
xw_n092 n092 vss cparasitic c=6f
xw_n093 n093 vss cparasitic c=6f
xw_n094 n094 vss cparasitic c=5f
xw_n095 n095 vss cparasitic c=6f
xw_n096 n096 vss cparasitic c=4f
xw_n097 n097 vss cparasitic c=5f
xw_n098 n098 vss cparasitic c=4f
xw_p2 p2 vss cparasitic c=3f
xw_ptr0 ptr0 vss cparasitic c=6f
xw_ptr1 ptr1 vss cparasitic c=7f
xw_ptr2 ptr2 vss cparasitic c=8f
xw_ptr3 ptr3 vss cparasitic c=9f
xw_rst_n rst_n vss cparasitic c=6f
xw_s1 s1 vss cparasitic c=4f
xw_s2 s2 vss cparasitic c=4f
xw_s3 s3 vss cparasitic c=4f
xw_sa0 sa0 vss cparasitic c=3f
xw_sa1 sa1 vss cparasitic c=3f
xw_sa2 sa2 vss cparasitic c=3f
xw_sa3 sa3 vss cparasitic c=3f
xw_sa4 sa4 vss cparasitic c=3f
xw_sa5 sa5 vss cparasitic c=3f
xw_sa6 sa6 vss cparasitic c=3f
xw_sa7 sa7 vss cparasitic c=3f
xw_sa8 sa8 vss cparasitic c=3f
xw_sb0 sb0 vss cparasitic c=3f
xw_sb1 sb1 vss cparasitic c=3f
xw_sb2 sb2 vss cparasitic c=3f
xw_sb3 sb3 vss cparasitic c=4f
xw_sb4 sb4 vss cparasitic c=3f
xw_sb5 sb5 vss cparasitic c=4f
xw_sb6 sb6 vss cparasitic c=3f
xw_sb7 sb7 vss cparasitic c=6f
xw_sb8 sb8 vss cparasitic c=3f
xw_t2 t2 vss cparasitic c=4f
xw_t4 t4 vss cparasitic c=4f
xw_t6 t6 vss cparasitic c=4f
.ends dwa
