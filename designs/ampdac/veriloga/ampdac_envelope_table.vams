// Bank currents in uA by code, written by python -m larvix.envelope (make envelope-table); do not edit.
// ampdac_core as extracted (ampdac_core.spice) at mos_tt, 1.2 V, 27 C, OUT at vdd,
// RF at 0.55 V. Each bank was swept with the other at 0, and half the current of
// codes 0 and 0 is taken from each.

analog function real bank_a_ua;
    input code;
    integer code;
    begin
        case (code)
            0: bank_a_ua = 0.01;
            1: bank_a_ua = 21.06;
            2: bank_a_ua = 42.10;
            3: bank_a_ua = 63.15;
            4: bank_a_ua = 84.19;
            5: bank_a_ua = 105.24;
            6: bank_a_ua = 126.28;
            7: bank_a_ua = 147.32;
            8: bank_a_ua = 168.37;
            9: bank_a_ua = 189.41;
            10: bank_a_ua = 210.45;
            11: bank_a_ua = 231.50;
            12: bank_a_ua = 252.54;
            13: bank_a_ua = 273.59;
            14: bank_a_ua = 294.63;
            15: bank_a_ua = 315.67;
            16: bank_a_ua = 336.71;
            17: bank_a_ua = 357.76;
            18: bank_a_ua = 378.80;
            19: bank_a_ua = 399.84;
            20: bank_a_ua = 420.88;
            21: bank_a_ua = 441.93;
            22: bank_a_ua = 462.97;
            23: bank_a_ua = 484.01;
            24: bank_a_ua = 505.05;
            25: bank_a_ua = 526.09;
            26: bank_a_ua = 547.13;
            27: bank_a_ua = 568.18;
            28: bank_a_ua = 589.22;
            29: bank_a_ua = 610.26;
            30: bank_a_ua = 631.30;
            31: bank_a_ua = 652.34;
            32: bank_a_ua = 673.38;
            33: bank_a_ua = 694.42;
            34: bank_a_ua = 715.46;
            35: bank_a_ua = 736.50;
            36: bank_a_ua = 757.54;
            37: bank_a_ua = 778.58;
            38: bank_a_ua = 799.62;
            39: bank_a_ua = 820.66;
            40: bank_a_ua = 841.70;
            41: bank_a_ua = 862.74;
            42: bank_a_ua = 883.77;
            43: bank_a_ua = 904.81;
            44: bank_a_ua = 925.85;
            45: bank_a_ua = 946.89;
            46: bank_a_ua = 967.93;
            47: bank_a_ua = 988.96;
            48: bank_a_ua = 1010.00;
            49: bank_a_ua = 1031.04;
            50: bank_a_ua = 1052.08;
            51: bank_a_ua = 1073.12;
            52: bank_a_ua = 1094.15;
            53: bank_a_ua = 1115.19;
            54: bank_a_ua = 1136.23;
            55: bank_a_ua = 1157.26;
            56: bank_a_ua = 1178.30;
            57: bank_a_ua = 1199.33;
            58: bank_a_ua = 1220.37;
            59: bank_a_ua = 1241.41;
            60: bank_a_ua = 1262.44;
            61: bank_a_ua = 1283.48;
            62: bank_a_ua = 1304.51;
            63: bank_a_ua = 1325.55;
            64: bank_a_ua = 1346.53;
            65: bank_a_ua = 1367.56;
            66: bank_a_ua = 1388.60;
            67: bank_a_ua = 1409.63;
            68: bank_a_ua = 1430.67;
            69: bank_a_ua = 1451.70;
            70: bank_a_ua = 1472.74;
            71: bank_a_ua = 1493.77;
            72: bank_a_ua = 1514.80;
            73: bank_a_ua = 1535.84;
            74: bank_a_ua = 1556.87;
            75: bank_a_ua = 1577.90;
            76: bank_a_ua = 1598.93;
            77: bank_a_ua = 1619.97;
            78: bank_a_ua = 1641.00;
            79: bank_a_ua = 1662.03;
            80: bank_a_ua = 1683.01;
            81: bank_a_ua = 1704.04;
            82: bank_a_ua = 1725.08;
            83: bank_a_ua = 1746.11;
            84: bank_a_ua = 1767.14;
            85: bank_a_ua = 1788.17;
            86: bank_a_ua = 1809.20;
            87: bank_a_ua = 1830.23;
            88: bank_a_ua = 1851.26;
            89: bank_a_ua = 1872.30;
            90: bank_a_ua = 1893.33;
            91: bank_a_ua = 1914.36;
            92: bank_a_ua = 1935.39;
            93: bank_a_ua = 1956.42;
            94: bank_a_ua = 1977.45;
            95: bank_a_ua = 1998.48;
            96: bank_a_ua = 2019.45;
            97: bank_a_ua = 2040.48;
            98: bank_a_ua = 2061.51;
            99: bank_a_ua = 2082.53;
            100: bank_a_ua = 2103.56;
            101: bank_a_ua = 2124.59;
            102: bank_a_ua = 2145.62;
            103: bank_a_ua = 2166.65;
            104: bank_a_ua = 2187.68;
            105: bank_a_ua = 2208.70;
            106: bank_a_ua = 2229.73;
            107: bank_a_ua = 2250.76;
            108: bank_a_ua = 2271.79;
            109: bank_a_ua = 2292.81;
            110: bank_a_ua = 2313.84;
            111: bank_a_ua = 2334.87;
            112: bank_a_ua = 2355.84;
            113: bank_a_ua = 2376.87;
            114: bank_a_ua = 2397.90;
            115: bank_a_ua = 2418.92;
            116: bank_a_ua = 2439.95;
            117: bank_a_ua = 2460.97;
            118: bank_a_ua = 2482.00;
            119: bank_a_ua = 2503.02;
            120: bank_a_ua = 2524.05;
            121: bank_a_ua = 2545.08;
            122: bank_a_ua = 2566.10;
            123: bank_a_ua = 2587.13;
            124: bank_a_ua = 2608.15;
            125: bank_a_ua = 2629.17;
            126: bank_a_ua = 2650.20;
            127: bank_a_ua = 2671.22;
            128: bank_a_ua = 2692.19;
            129: bank_a_ua = 2713.21;
            130: bank_a_ua = 2734.24;
            131: bank_a_ua = 2755.26;
            132: bank_a_ua = 2776.28;
            133: bank_a_ua = 2797.31;
            134: bank_a_ua = 2818.33;
            135: bank_a_ua = 2839.35;
            136: bank_a_ua = 2860.37;
            137: bank_a_ua = 2881.40;
            138: bank_a_ua = 2902.42;
            139: bank_a_ua = 2923.44;
            140: bank_a_ua = 2944.46;
            141: bank_a_ua = 2965.48;
            142: bank_a_ua = 2986.50;
            143: bank_a_ua = 3007.53;
            144: bank_a_ua = 3028.50;
            145: bank_a_ua = 3049.52;
            146: bank_a_ua = 3070.54;
            147: bank_a_ua = 3091.56;
            148: bank_a_ua = 3112.58;
            149: bank_a_ua = 3133.60;
            150: bank_a_ua = 3154.63;
            151: bank_a_ua = 3175.64;
            152: bank_a_ua = 3196.66;
            153: bank_a_ua = 3217.68;
            154: bank_a_ua = 3238.70;
            155: bank_a_ua = 3259.72;
            156: bank_a_ua = 3280.74;
            157: bank_a_ua = 3301.76;
            158: bank_a_ua = 3322.78;
            159: bank_a_ua = 3343.80;
            160: bank_a_ua = 3364.76;
            161: bank_a_ua = 3385.78;
            162: bank_a_ua = 3406.80;
            163: bank_a_ua = 3427.82;
            164: bank_a_ua = 3448.84;
            165: bank_a_ua = 3469.85;
            166: bank_a_ua = 3490.87;
            167: bank_a_ua = 3511.89;
            168: bank_a_ua = 3532.91;
            169: bank_a_ua = 3553.92;
            170: bank_a_ua = 3574.94;
            171: bank_a_ua = 3595.96;
            172: bank_a_ua = 3616.98;
            173: bank_a_ua = 3637.99;
            174: bank_a_ua = 3659.01;
            175: bank_a_ua = 3680.02;
            176: bank_a_ua = 3700.99;
            177: bank_a_ua = 3721.99;
            178: bank_a_ua = 3743.01;
            179: bank_a_ua = 3764.02;
            180: bank_a_ua = 3785.03;
            181: bank_a_ua = 3806.04;
            182: bank_a_ua = 3827.06;
            183: bank_a_ua = 3848.06;
            184: bank_a_ua = 3869.08;
            185: bank_a_ua = 3890.09;
            186: bank_a_ua = 3911.10;
            187: bank_a_ua = 3932.11;
            188: bank_a_ua = 3953.12;
            189: bank_a_ua = 3974.13;
            190: bank_a_ua = 3995.14;
            191: bank_a_ua = 4016.15;
            192: bank_a_ua = 4037.17;
            193: bank_a_ua = 4058.17;
            194: bank_a_ua = 4079.19;
            195: bank_a_ua = 4100.19;
            196: bank_a_ua = 4121.20;
            197: bank_a_ua = 4142.21;
            198: bank_a_ua = 4163.22;
            199: bank_a_ua = 4184.23;
            200: bank_a_ua = 4205.24;
            201: bank_a_ua = 4226.25;
            202: bank_a_ua = 4247.26;
            203: bank_a_ua = 4268.26;
            204: bank_a_ua = 4289.27;
            205: bank_a_ua = 4310.28;
            206: bank_a_ua = 4331.29;
            207: bank_a_ua = 4352.29;
            208: bank_a_ua = 4373.30;
            209: bank_a_ua = 4394.30;
            210: bank_a_ua = 4415.30;
            211: bank_a_ua = 4436.31;
            212: bank_a_ua = 4457.31;
            213: bank_a_ua = 4478.31;
            214: bank_a_ua = 4499.32;
            215: bank_a_ua = 4520.32;
            216: bank_a_ua = 4541.32;
            217: bank_a_ua = 4562.32;
            218: bank_a_ua = 4583.33;
            219: bank_a_ua = 4604.33;
            220: bank_a_ua = 4625.33;
            221: bank_a_ua = 4646.33;
            222: bank_a_ua = 4667.33;
            223: bank_a_ua = 4688.33;
            224: bank_a_ua = 4709.34;
            225: bank_a_ua = 4730.34;
            226: bank_a_ua = 4751.34;
            227: bank_a_ua = 4772.34;
            228: bank_a_ua = 4793.34;
            229: bank_a_ua = 4814.34;
            230: bank_a_ua = 4835.34;
            231: bank_a_ua = 4856.34;
            232: bank_a_ua = 4877.34;
            233: bank_a_ua = 4898.34;
            234: bank_a_ua = 4919.34;
            235: bank_a_ua = 4940.34;
            236: bank_a_ua = 4961.34;
            237: bank_a_ua = 4982.34;
            238: bank_a_ua = 5003.34;
            239: bank_a_ua = 5024.34;
            240: bank_a_ua = 5045.33;
            241: bank_a_ua = 5066.33;
            242: bank_a_ua = 5087.33;
            243: bank_a_ua = 5108.32;
            244: bank_a_ua = 5129.32;
            245: bank_a_ua = 5150.32;
            246: bank_a_ua = 5171.32;
            247: bank_a_ua = 5192.31;
            248: bank_a_ua = 5213.32;
            249: bank_a_ua = 5234.31;
            250: bank_a_ua = 5255.31;
            251: bank_a_ua = 5276.31;
            252: bank_a_ua = 5297.30;
            253: bank_a_ua = 5318.30;
            254: bank_a_ua = 5339.30;
            255: bank_a_ua = 5360.29;
            default: bank_a_ua = 0.0;
        endcase
    end
endfunction

analog function real bank_b_ua;
    input code;
    integer code;
    begin
        case (code)
            0: bank_b_ua = 0.01;
            1: bank_b_ua = 21.06;
            2: bank_b_ua = 42.10;
            3: bank_b_ua = 63.15;
            4: bank_b_ua = 84.19;
            5: bank_b_ua = 105.24;
            6: bank_b_ua = 126.28;
            7: bank_b_ua = 147.32;
            8: bank_b_ua = 168.37;
            9: bank_b_ua = 189.41;
            10: bank_b_ua = 210.45;
            11: bank_b_ua = 231.50;
            12: bank_b_ua = 252.54;
            13: bank_b_ua = 273.59;
            14: bank_b_ua = 294.63;
            15: bank_b_ua = 315.67;
            16: bank_b_ua = 336.71;
            17: bank_b_ua = 357.76;
            18: bank_b_ua = 378.80;
            19: bank_b_ua = 399.84;
            20: bank_b_ua = 420.88;
            21: bank_b_ua = 441.93;
            22: bank_b_ua = 462.97;
            23: bank_b_ua = 484.01;
            24: bank_b_ua = 505.05;
            25: bank_b_ua = 526.09;
            26: bank_b_ua = 547.13;
            27: bank_b_ua = 568.18;
            28: bank_b_ua = 589.22;
            29: bank_b_ua = 610.26;
            30: bank_b_ua = 631.30;
            31: bank_b_ua = 652.34;
            32: bank_b_ua = 673.38;
            33: bank_b_ua = 694.42;
            34: bank_b_ua = 715.46;
            35: bank_b_ua = 736.50;
            36: bank_b_ua = 757.54;
            37: bank_b_ua = 778.58;
            38: bank_b_ua = 799.62;
            39: bank_b_ua = 820.66;
            40: bank_b_ua = 841.70;
            41: bank_b_ua = 862.74;
            42: bank_b_ua = 883.77;
            43: bank_b_ua = 904.81;
            44: bank_b_ua = 925.85;
            45: bank_b_ua = 946.89;
            46: bank_b_ua = 967.93;
            47: bank_b_ua = 988.96;
            48: bank_b_ua = 1010.00;
            49: bank_b_ua = 1031.04;
            50: bank_b_ua = 1052.08;
            51: bank_b_ua = 1073.12;
            52: bank_b_ua = 1094.15;
            53: bank_b_ua = 1115.19;
            54: bank_b_ua = 1136.23;
            55: bank_b_ua = 1157.26;
            56: bank_b_ua = 1178.30;
            57: bank_b_ua = 1199.33;
            58: bank_b_ua = 1220.37;
            59: bank_b_ua = 1241.41;
            60: bank_b_ua = 1262.44;
            61: bank_b_ua = 1283.48;
            62: bank_b_ua = 1304.51;
            63: bank_b_ua = 1325.55;
            64: bank_b_ua = 1346.53;
            65: bank_b_ua = 1367.56;
            66: bank_b_ua = 1388.60;
            67: bank_b_ua = 1409.63;
            68: bank_b_ua = 1430.67;
            69: bank_b_ua = 1451.70;
            70: bank_b_ua = 1472.74;
            71: bank_b_ua = 1493.77;
            72: bank_b_ua = 1514.80;
            73: bank_b_ua = 1535.84;
            74: bank_b_ua = 1556.87;
            75: bank_b_ua = 1577.90;
            76: bank_b_ua = 1598.93;
            77: bank_b_ua = 1619.97;
            78: bank_b_ua = 1641.00;
            79: bank_b_ua = 1662.03;
            80: bank_b_ua = 1683.01;
            81: bank_b_ua = 1704.04;
            82: bank_b_ua = 1725.08;
            83: bank_b_ua = 1746.11;
            84: bank_b_ua = 1767.14;
            85: bank_b_ua = 1788.17;
            86: bank_b_ua = 1809.20;
            87: bank_b_ua = 1830.23;
            88: bank_b_ua = 1851.26;
            89: bank_b_ua = 1872.30;
            90: bank_b_ua = 1893.33;
            91: bank_b_ua = 1914.36;
            92: bank_b_ua = 1935.39;
            93: bank_b_ua = 1956.42;
            94: bank_b_ua = 1977.45;
            95: bank_b_ua = 1998.47;
            96: bank_b_ua = 2019.45;
            97: bank_b_ua = 2040.48;
            98: bank_b_ua = 2061.51;
            99: bank_b_ua = 2082.53;
            100: bank_b_ua = 2103.56;
            101: bank_b_ua = 2124.59;
            102: bank_b_ua = 2145.62;
            103: bank_b_ua = 2166.65;
            104: bank_b_ua = 2187.68;
            105: bank_b_ua = 2208.70;
            106: bank_b_ua = 2229.73;
            107: bank_b_ua = 2250.76;
            108: bank_b_ua = 2271.79;
            109: bank_b_ua = 2292.81;
            110: bank_b_ua = 2313.84;
            111: bank_b_ua = 2334.87;
            112: bank_b_ua = 2355.84;
            113: bank_b_ua = 2376.87;
            114: bank_b_ua = 2397.90;
            115: bank_b_ua = 2418.92;
            116: bank_b_ua = 2439.95;
            117: bank_b_ua = 2460.97;
            118: bank_b_ua = 2482.00;
            119: bank_b_ua = 2503.02;
            120: bank_b_ua = 2524.05;
            121: bank_b_ua = 2545.08;
            122: bank_b_ua = 2566.10;
            123: bank_b_ua = 2587.13;
            124: bank_b_ua = 2608.15;
            125: bank_b_ua = 2629.17;
            126: bank_b_ua = 2650.20;
            127: bank_b_ua = 2671.22;
            128: bank_b_ua = 2692.19;
            129: bank_b_ua = 2713.21;
            130: bank_b_ua = 2734.24;
            131: bank_b_ua = 2755.26;
            132: bank_b_ua = 2776.28;
            133: bank_b_ua = 2797.31;
            134: bank_b_ua = 2818.33;
            135: bank_b_ua = 2839.35;
            136: bank_b_ua = 2860.37;
            137: bank_b_ua = 2881.40;
            138: bank_b_ua = 2902.42;
            139: bank_b_ua = 2923.44;
            140: bank_b_ua = 2944.46;
            141: bank_b_ua = 2965.48;
            142: bank_b_ua = 2986.50;
            143: bank_b_ua = 3007.52;
            144: bank_b_ua = 3028.50;
            145: bank_b_ua = 3049.52;
            146: bank_b_ua = 3070.54;
            147: bank_b_ua = 3091.56;
            148: bank_b_ua = 3112.58;
            149: bank_b_ua = 3133.60;
            150: bank_b_ua = 3154.63;
            151: bank_b_ua = 3175.64;
            152: bank_b_ua = 3196.66;
            153: bank_b_ua = 3217.68;
            154: bank_b_ua = 3238.70;
            155: bank_b_ua = 3259.72;
            156: bank_b_ua = 3280.74;
            157: bank_b_ua = 3301.76;
            158: bank_b_ua = 3322.78;
            159: bank_b_ua = 3343.80;
            160: bank_b_ua = 3364.76;
            161: bank_b_ua = 3385.78;
            162: bank_b_ua = 3406.80;
            163: bank_b_ua = 3427.82;
            164: bank_b_ua = 3448.84;
            165: bank_b_ua = 3469.85;
            166: bank_b_ua = 3490.87;
            167: bank_b_ua = 3511.89;
            168: bank_b_ua = 3532.91;
            169: bank_b_ua = 3553.92;
            170: bank_b_ua = 3574.94;
            171: bank_b_ua = 3595.96;
            172: bank_b_ua = 3616.97;
            173: bank_b_ua = 3637.99;
            174: bank_b_ua = 3659.01;
            175: bank_b_ua = 3680.02;
            176: bank_b_ua = 3700.99;
            177: bank_b_ua = 3721.99;
            178: bank_b_ua = 3743.01;
            179: bank_b_ua = 3764.02;
            180: bank_b_ua = 3785.03;
            181: bank_b_ua = 3806.04;
            182: bank_b_ua = 3827.06;
            183: bank_b_ua = 3848.06;
            184: bank_b_ua = 3869.08;
            185: bank_b_ua = 3890.09;
            186: bank_b_ua = 3911.10;
            187: bank_b_ua = 3932.11;
            188: bank_b_ua = 3953.12;
            189: bank_b_ua = 3974.13;
            190: bank_b_ua = 3995.14;
            191: bank_b_ua = 4016.15;
            192: bank_b_ua = 4037.17;
            193: bank_b_ua = 4058.17;
            194: bank_b_ua = 4079.19;
            195: bank_b_ua = 4100.19;
            196: bank_b_ua = 4121.20;
            197: bank_b_ua = 4142.21;
            198: bank_b_ua = 4163.22;
            199: bank_b_ua = 4184.23;
            200: bank_b_ua = 4205.24;
            201: bank_b_ua = 4226.25;
            202: bank_b_ua = 4247.26;
            203: bank_b_ua = 4268.26;
            204: bank_b_ua = 4289.27;
            205: bank_b_ua = 4310.28;
            206: bank_b_ua = 4331.29;
            207: bank_b_ua = 4352.29;
            208: bank_b_ua = 4373.30;
            209: bank_b_ua = 4394.30;
            210: bank_b_ua = 4415.30;
            211: bank_b_ua = 4436.31;
            212: bank_b_ua = 4457.31;
            213: bank_b_ua = 4478.31;
            214: bank_b_ua = 4499.32;
            215: bank_b_ua = 4520.32;
            216: bank_b_ua = 4541.32;
            217: bank_b_ua = 4562.32;
            218: bank_b_ua = 4583.32;
            219: bank_b_ua = 4604.33;
            220: bank_b_ua = 4625.33;
            221: bank_b_ua = 4646.33;
            222: bank_b_ua = 4667.33;
            223: bank_b_ua = 4688.33;
            224: bank_b_ua = 4709.34;
            225: bank_b_ua = 4730.34;
            226: bank_b_ua = 4751.34;
            227: bank_b_ua = 4772.34;
            228: bank_b_ua = 4793.34;
            229: bank_b_ua = 4814.34;
            230: bank_b_ua = 4835.34;
            231: bank_b_ua = 4856.34;
            232: bank_b_ua = 4877.34;
            233: bank_b_ua = 4898.34;
            234: bank_b_ua = 4919.34;
            235: bank_b_ua = 4940.34;
            236: bank_b_ua = 4961.34;
            237: bank_b_ua = 4982.34;
            238: bank_b_ua = 5003.34;
            239: bank_b_ua = 5024.33;
            240: bank_b_ua = 5045.33;
            241: bank_b_ua = 5066.33;
            242: bank_b_ua = 5087.33;
            243: bank_b_ua = 5108.32;
            244: bank_b_ua = 5129.32;
            245: bank_b_ua = 5150.32;
            246: bank_b_ua = 5171.32;
            247: bank_b_ua = 5192.31;
            248: bank_b_ua = 5213.31;
            249: bank_b_ua = 5234.31;
            250: bank_b_ua = 5255.31;
            251: bank_b_ua = 5276.31;
            252: bank_b_ua = 5297.30;
            253: bank_b_ua = 5318.30;
            254: bank_b_ua = 5339.29;
            255: bank_b_ua = 5360.29;
            default: bank_b_ua = 0.0;
        endcase
    end
endfunction
