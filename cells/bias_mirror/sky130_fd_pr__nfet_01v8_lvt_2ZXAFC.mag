magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -8291 -2670 8291 2670
<< pwell >>
rect -7031 -1410 7031 1410
<< nmoslvt >>
rect -6835 -1200 -6035 1200
rect -5977 -1200 -5177 1200
rect -5119 -1200 -4319 1200
rect -4261 -1200 -3461 1200
rect -3403 -1200 -2603 1200
rect -2545 -1200 -1745 1200
rect -1687 -1200 -887 1200
rect -829 -1200 -29 1200
rect 29 -1200 829 1200
rect 887 -1200 1687 1200
rect 1745 -1200 2545 1200
rect 2603 -1200 3403 1200
rect 3461 -1200 4261 1200
rect 4319 -1200 5119 1200
rect 5177 -1200 5977 1200
rect 6035 -1200 6835 1200
<< ndiff >>
rect -6893 1188 -6835 1200
rect -6893 -1188 -6881 1188
rect -6847 -1188 -6835 1188
rect -6893 -1200 -6835 -1188
rect -6035 1188 -5977 1200
rect -6035 -1188 -6023 1188
rect -5989 -1188 -5977 1188
rect -6035 -1200 -5977 -1188
rect -5177 1188 -5119 1200
rect -5177 -1188 -5165 1188
rect -5131 -1188 -5119 1188
rect -5177 -1200 -5119 -1188
rect -4319 1188 -4261 1200
rect -4319 -1188 -4307 1188
rect -4273 -1188 -4261 1188
rect -4319 -1200 -4261 -1188
rect -3461 1188 -3403 1200
rect -3461 -1188 -3449 1188
rect -3415 -1188 -3403 1188
rect -3461 -1200 -3403 -1188
rect -2603 1188 -2545 1200
rect -2603 -1188 -2591 1188
rect -2557 -1188 -2545 1188
rect -2603 -1200 -2545 -1188
rect -1745 1188 -1687 1200
rect -1745 -1188 -1733 1188
rect -1699 -1188 -1687 1188
rect -1745 -1200 -1687 -1188
rect -887 1188 -829 1200
rect -887 -1188 -875 1188
rect -841 -1188 -829 1188
rect -887 -1200 -829 -1188
rect -29 1188 29 1200
rect -29 -1188 -17 1188
rect 17 -1188 29 1188
rect -29 -1200 29 -1188
rect 829 1188 887 1200
rect 829 -1188 841 1188
rect 875 -1188 887 1188
rect 829 -1200 887 -1188
rect 1687 1188 1745 1200
rect 1687 -1188 1699 1188
rect 1733 -1188 1745 1188
rect 1687 -1200 1745 -1188
rect 2545 1188 2603 1200
rect 2545 -1188 2557 1188
rect 2591 -1188 2603 1188
rect 2545 -1200 2603 -1188
rect 3403 1188 3461 1200
rect 3403 -1188 3415 1188
rect 3449 -1188 3461 1188
rect 3403 -1200 3461 -1188
rect 4261 1188 4319 1200
rect 4261 -1188 4273 1188
rect 4307 -1188 4319 1188
rect 4261 -1200 4319 -1188
rect 5119 1188 5177 1200
rect 5119 -1188 5131 1188
rect 5165 -1188 5177 1188
rect 5119 -1200 5177 -1188
rect 5977 1188 6035 1200
rect 5977 -1188 5989 1188
rect 6023 -1188 6035 1188
rect 5977 -1200 6035 -1188
rect 6835 1188 6893 1200
rect 6835 -1188 6847 1188
rect 6881 -1188 6893 1188
rect 6835 -1200 6893 -1188
<< ndiffc >>
rect -6881 -1188 -6847 1188
rect -6023 -1188 -5989 1188
rect -5165 -1188 -5131 1188
rect -4307 -1188 -4273 1188
rect -3449 -1188 -3415 1188
rect -2591 -1188 -2557 1188
rect -1733 -1188 -1699 1188
rect -875 -1188 -841 1188
rect -17 -1188 17 1188
rect 841 -1188 875 1188
rect 1699 -1188 1733 1188
rect 2557 -1188 2591 1188
rect 3415 -1188 3449 1188
rect 4273 -1188 4307 1188
rect 5131 -1188 5165 1188
rect 5989 -1188 6023 1188
rect 6847 -1188 6881 1188
<< psubdiff >>
rect -6995 1340 -6899 1374
rect 6899 1340 6995 1374
rect -6995 1278 -6961 1340
rect 6961 1278 6995 1340
rect -6995 -1340 -6961 -1278
rect 6961 -1340 6995 -1278
rect -6995 -1374 -6899 -1340
rect 6899 -1374 6995 -1340
<< psubdiffcont >>
rect -6899 1340 6899 1374
rect -6995 -1278 -6961 1278
rect 6961 -1278 6995 1278
rect -6899 -1374 6899 -1340
<< poly >>
rect -6835 1272 -6035 1288
rect -6835 1238 -6819 1272
rect -6051 1238 -6035 1272
rect -6835 1200 -6035 1238
rect -5977 1272 -5177 1288
rect -5977 1238 -5961 1272
rect -5193 1238 -5177 1272
rect -5977 1200 -5177 1238
rect -5119 1272 -4319 1288
rect -5119 1238 -5103 1272
rect -4335 1238 -4319 1272
rect -5119 1200 -4319 1238
rect -4261 1272 -3461 1288
rect -4261 1238 -4245 1272
rect -3477 1238 -3461 1272
rect -4261 1200 -3461 1238
rect -3403 1272 -2603 1288
rect -3403 1238 -3387 1272
rect -2619 1238 -2603 1272
rect -3403 1200 -2603 1238
rect -2545 1272 -1745 1288
rect -2545 1238 -2529 1272
rect -1761 1238 -1745 1272
rect -2545 1200 -1745 1238
rect -1687 1272 -887 1288
rect -1687 1238 -1671 1272
rect -903 1238 -887 1272
rect -1687 1200 -887 1238
rect -829 1272 -29 1288
rect -829 1238 -813 1272
rect -45 1238 -29 1272
rect -829 1200 -29 1238
rect 29 1272 829 1288
rect 29 1238 45 1272
rect 813 1238 829 1272
rect 29 1200 829 1238
rect 887 1272 1687 1288
rect 887 1238 903 1272
rect 1671 1238 1687 1272
rect 887 1200 1687 1238
rect 1745 1272 2545 1288
rect 1745 1238 1761 1272
rect 2529 1238 2545 1272
rect 1745 1200 2545 1238
rect 2603 1272 3403 1288
rect 2603 1238 2619 1272
rect 3387 1238 3403 1272
rect 2603 1200 3403 1238
rect 3461 1272 4261 1288
rect 3461 1238 3477 1272
rect 4245 1238 4261 1272
rect 3461 1200 4261 1238
rect 4319 1272 5119 1288
rect 4319 1238 4335 1272
rect 5103 1238 5119 1272
rect 4319 1200 5119 1238
rect 5177 1272 5977 1288
rect 5177 1238 5193 1272
rect 5961 1238 5977 1272
rect 5177 1200 5977 1238
rect 6035 1272 6835 1288
rect 6035 1238 6051 1272
rect 6819 1238 6835 1272
rect 6035 1200 6835 1238
rect -6835 -1238 -6035 -1200
rect -6835 -1272 -6819 -1238
rect -6051 -1272 -6035 -1238
rect -6835 -1288 -6035 -1272
rect -5977 -1238 -5177 -1200
rect -5977 -1272 -5961 -1238
rect -5193 -1272 -5177 -1238
rect -5977 -1288 -5177 -1272
rect -5119 -1238 -4319 -1200
rect -5119 -1272 -5103 -1238
rect -4335 -1272 -4319 -1238
rect -5119 -1288 -4319 -1272
rect -4261 -1238 -3461 -1200
rect -4261 -1272 -4245 -1238
rect -3477 -1272 -3461 -1238
rect -4261 -1288 -3461 -1272
rect -3403 -1238 -2603 -1200
rect -3403 -1272 -3387 -1238
rect -2619 -1272 -2603 -1238
rect -3403 -1288 -2603 -1272
rect -2545 -1238 -1745 -1200
rect -2545 -1272 -2529 -1238
rect -1761 -1272 -1745 -1238
rect -2545 -1288 -1745 -1272
rect -1687 -1238 -887 -1200
rect -1687 -1272 -1671 -1238
rect -903 -1272 -887 -1238
rect -1687 -1288 -887 -1272
rect -829 -1238 -29 -1200
rect -829 -1272 -813 -1238
rect -45 -1272 -29 -1238
rect -829 -1288 -29 -1272
rect 29 -1238 829 -1200
rect 29 -1272 45 -1238
rect 813 -1272 829 -1238
rect 29 -1288 829 -1272
rect 887 -1238 1687 -1200
rect 887 -1272 903 -1238
rect 1671 -1272 1687 -1238
rect 887 -1288 1687 -1272
rect 1745 -1238 2545 -1200
rect 1745 -1272 1761 -1238
rect 2529 -1272 2545 -1238
rect 1745 -1288 2545 -1272
rect 2603 -1238 3403 -1200
rect 2603 -1272 2619 -1238
rect 3387 -1272 3403 -1238
rect 2603 -1288 3403 -1272
rect 3461 -1238 4261 -1200
rect 3461 -1272 3477 -1238
rect 4245 -1272 4261 -1238
rect 3461 -1288 4261 -1272
rect 4319 -1238 5119 -1200
rect 4319 -1272 4335 -1238
rect 5103 -1272 5119 -1238
rect 4319 -1288 5119 -1272
rect 5177 -1238 5977 -1200
rect 5177 -1272 5193 -1238
rect 5961 -1272 5977 -1238
rect 5177 -1288 5977 -1272
rect 6035 -1238 6835 -1200
rect 6035 -1272 6051 -1238
rect 6819 -1272 6835 -1238
rect 6035 -1288 6835 -1272
<< polycont >>
rect -6819 1238 -6051 1272
rect -5961 1238 -5193 1272
rect -5103 1238 -4335 1272
rect -4245 1238 -3477 1272
rect -3387 1238 -2619 1272
rect -2529 1238 -1761 1272
rect -1671 1238 -903 1272
rect -813 1238 -45 1272
rect 45 1238 813 1272
rect 903 1238 1671 1272
rect 1761 1238 2529 1272
rect 2619 1238 3387 1272
rect 3477 1238 4245 1272
rect 4335 1238 5103 1272
rect 5193 1238 5961 1272
rect 6051 1238 6819 1272
rect -6819 -1272 -6051 -1238
rect -5961 -1272 -5193 -1238
rect -5103 -1272 -4335 -1238
rect -4245 -1272 -3477 -1238
rect -3387 -1272 -2619 -1238
rect -2529 -1272 -1761 -1238
rect -1671 -1272 -903 -1238
rect -813 -1272 -45 -1238
rect 45 -1272 813 -1238
rect 903 -1272 1671 -1238
rect 1761 -1272 2529 -1238
rect 2619 -1272 3387 -1238
rect 3477 -1272 4245 -1238
rect 4335 -1272 5103 -1238
rect 5193 -1272 5961 -1238
rect 6051 -1272 6819 -1238
<< locali >>
rect -6995 1340 -6899 1374
rect 6899 1340 6995 1374
rect -6995 1278 -6961 1340
rect 6961 1278 6995 1340
rect -6835 1238 -6819 1272
rect -6051 1238 -6035 1272
rect -5977 1238 -5961 1272
rect -5193 1238 -5177 1272
rect -5119 1238 -5103 1272
rect -4335 1238 -4319 1272
rect -4261 1238 -4245 1272
rect -3477 1238 -3461 1272
rect -3403 1238 -3387 1272
rect -2619 1238 -2603 1272
rect -2545 1238 -2529 1272
rect -1761 1238 -1745 1272
rect -1687 1238 -1671 1272
rect -903 1238 -887 1272
rect -829 1238 -813 1272
rect -45 1238 -29 1272
rect 29 1238 45 1272
rect 813 1238 829 1272
rect 887 1238 903 1272
rect 1671 1238 1687 1272
rect 1745 1238 1761 1272
rect 2529 1238 2545 1272
rect 2603 1238 2619 1272
rect 3387 1238 3403 1272
rect 3461 1238 3477 1272
rect 4245 1238 4261 1272
rect 4319 1238 4335 1272
rect 5103 1238 5119 1272
rect 5177 1238 5193 1272
rect 5961 1238 5977 1272
rect 6035 1238 6051 1272
rect 6819 1238 6835 1272
rect -6881 1188 -6847 1204
rect -6881 -1204 -6847 -1188
rect -6023 1188 -5989 1204
rect -6023 -1204 -5989 -1188
rect -5165 1188 -5131 1204
rect -5165 -1204 -5131 -1188
rect -4307 1188 -4273 1204
rect -4307 -1204 -4273 -1188
rect -3449 1188 -3415 1204
rect -3449 -1204 -3415 -1188
rect -2591 1188 -2557 1204
rect -2591 -1204 -2557 -1188
rect -1733 1188 -1699 1204
rect -1733 -1204 -1699 -1188
rect -875 1188 -841 1204
rect -875 -1204 -841 -1188
rect -17 1188 17 1204
rect -17 -1204 17 -1188
rect 841 1188 875 1204
rect 841 -1204 875 -1188
rect 1699 1188 1733 1204
rect 1699 -1204 1733 -1188
rect 2557 1188 2591 1204
rect 2557 -1204 2591 -1188
rect 3415 1188 3449 1204
rect 3415 -1204 3449 -1188
rect 4273 1188 4307 1204
rect 4273 -1204 4307 -1188
rect 5131 1188 5165 1204
rect 5131 -1204 5165 -1188
rect 5989 1188 6023 1204
rect 5989 -1204 6023 -1188
rect 6847 1188 6881 1204
rect 6847 -1204 6881 -1188
rect -6835 -1272 -6819 -1238
rect -6051 -1272 -6035 -1238
rect -5977 -1272 -5961 -1238
rect -5193 -1272 -5177 -1238
rect -5119 -1272 -5103 -1238
rect -4335 -1272 -4319 -1238
rect -4261 -1272 -4245 -1238
rect -3477 -1272 -3461 -1238
rect -3403 -1272 -3387 -1238
rect -2619 -1272 -2603 -1238
rect -2545 -1272 -2529 -1238
rect -1761 -1272 -1745 -1238
rect -1687 -1272 -1671 -1238
rect -903 -1272 -887 -1238
rect -829 -1272 -813 -1238
rect -45 -1272 -29 -1238
rect 29 -1272 45 -1238
rect 813 -1272 829 -1238
rect 887 -1272 903 -1238
rect 1671 -1272 1687 -1238
rect 1745 -1272 1761 -1238
rect 2529 -1272 2545 -1238
rect 2603 -1272 2619 -1238
rect 3387 -1272 3403 -1238
rect 3461 -1272 3477 -1238
rect 4245 -1272 4261 -1238
rect 4319 -1272 4335 -1238
rect 5103 -1272 5119 -1238
rect 5177 -1272 5193 -1238
rect 5961 -1272 5977 -1238
rect 6035 -1272 6051 -1238
rect 6819 -1272 6835 -1238
rect -6995 -1374 -6961 -1278
rect 6961 -1374 6995 -1278
<< viali >>
rect -6819 1238 -6051 1272
rect -5961 1238 -5193 1272
rect -5103 1238 -4335 1272
rect -4245 1238 -3477 1272
rect -3387 1238 -2619 1272
rect -2529 1238 -1761 1272
rect -1671 1238 -903 1272
rect -813 1238 -45 1272
rect 45 1238 813 1272
rect 903 1238 1671 1272
rect 1761 1238 2529 1272
rect 2619 1238 3387 1272
rect 3477 1238 4245 1272
rect 4335 1238 5103 1272
rect 5193 1238 5961 1272
rect 6051 1238 6819 1272
rect -6881 -1188 -6847 1188
rect -6023 -1188 -5989 1188
rect -5165 -1188 -5131 1188
rect -4307 -1188 -4273 1188
rect -3449 -1188 -3415 1188
rect -2591 -1188 -2557 1188
rect -1733 -1188 -1699 1188
rect -875 -1188 -841 1188
rect -17 -1188 17 1188
rect 841 -1188 875 1188
rect 1699 -1188 1733 1188
rect 2557 -1188 2591 1188
rect 3415 -1188 3449 1188
rect 4273 -1188 4307 1188
rect 5131 -1188 5165 1188
rect 5989 -1188 6023 1188
rect 6847 -1188 6881 1188
rect -6819 -1272 -6051 -1238
rect -5961 -1272 -5193 -1238
rect -5103 -1272 -4335 -1238
rect -4245 -1272 -3477 -1238
rect -3387 -1272 -2619 -1238
rect -2529 -1272 -1761 -1238
rect -1671 -1272 -903 -1238
rect -813 -1272 -45 -1238
rect 45 -1272 813 -1238
rect 903 -1272 1671 -1238
rect 1761 -1272 2529 -1238
rect 2619 -1272 3387 -1238
rect 3477 -1272 4245 -1238
rect 4335 -1272 5103 -1238
rect 5193 -1272 5961 -1238
rect 6051 -1272 6819 -1238
rect -6961 -1374 -6899 -1340
rect -6899 -1374 6899 -1340
rect 6899 -1374 6961 -1340
<< metal1 >>
rect -6831 1272 -6039 1278
rect -6831 1238 -6819 1272
rect -6051 1238 -6039 1272
rect -6831 1232 -6039 1238
rect -5973 1272 -5181 1278
rect -5973 1238 -5961 1272
rect -5193 1238 -5181 1272
rect -5973 1232 -5181 1238
rect -5115 1272 -4323 1278
rect -5115 1238 -5103 1272
rect -4335 1238 -4323 1272
rect -5115 1232 -4323 1238
rect -4257 1272 -3465 1278
rect -4257 1238 -4245 1272
rect -3477 1238 -3465 1272
rect -4257 1232 -3465 1238
rect -3399 1272 -2607 1278
rect -3399 1238 -3387 1272
rect -2619 1238 -2607 1272
rect -3399 1232 -2607 1238
rect -2541 1272 -1749 1278
rect -2541 1238 -2529 1272
rect -1761 1238 -1749 1272
rect -2541 1232 -1749 1238
rect -1683 1272 -891 1278
rect -1683 1238 -1671 1272
rect -903 1238 -891 1272
rect -1683 1232 -891 1238
rect -825 1272 -33 1278
rect -825 1238 -813 1272
rect -45 1238 -33 1272
rect -825 1232 -33 1238
rect 33 1272 825 1278
rect 33 1238 45 1272
rect 813 1238 825 1272
rect 33 1232 825 1238
rect 891 1272 1683 1278
rect 891 1238 903 1272
rect 1671 1238 1683 1272
rect 891 1232 1683 1238
rect 1749 1272 2541 1278
rect 1749 1238 1761 1272
rect 2529 1238 2541 1272
rect 1749 1232 2541 1238
rect 2607 1272 3399 1278
rect 2607 1238 2619 1272
rect 3387 1238 3399 1272
rect 2607 1232 3399 1238
rect 3465 1272 4257 1278
rect 3465 1238 3477 1272
rect 4245 1238 4257 1272
rect 3465 1232 4257 1238
rect 4323 1272 5115 1278
rect 4323 1238 4335 1272
rect 5103 1238 5115 1272
rect 4323 1232 5115 1238
rect 5181 1272 5973 1278
rect 5181 1238 5193 1272
rect 5961 1238 5973 1272
rect 5181 1232 5973 1238
rect 6039 1272 6831 1278
rect 6039 1238 6051 1272
rect 6819 1238 6831 1272
rect 6039 1232 6831 1238
rect -6887 1188 -6841 1200
rect -6887 -1188 -6881 1188
rect -6847 -1188 -6841 1188
rect -6887 -1200 -6841 -1188
rect -6029 1188 -5983 1200
rect -6029 -1188 -6023 1188
rect -5989 -1188 -5983 1188
rect -6029 -1200 -5983 -1188
rect -5171 1188 -5125 1200
rect -5171 -1188 -5165 1188
rect -5131 -1188 -5125 1188
rect -5171 -1200 -5125 -1188
rect -4313 1188 -4267 1200
rect -4313 -1188 -4307 1188
rect -4273 -1188 -4267 1188
rect -4313 -1200 -4267 -1188
rect -3455 1188 -3409 1200
rect -3455 -1188 -3449 1188
rect -3415 -1188 -3409 1188
rect -3455 -1200 -3409 -1188
rect -2597 1188 -2551 1200
rect -2597 -1188 -2591 1188
rect -2557 -1188 -2551 1188
rect -2597 -1200 -2551 -1188
rect -1739 1188 -1693 1200
rect -1739 -1188 -1733 1188
rect -1699 -1188 -1693 1188
rect -1739 -1200 -1693 -1188
rect -881 1188 -835 1200
rect -881 -1188 -875 1188
rect -841 -1188 -835 1188
rect -881 -1200 -835 -1188
rect -23 1188 23 1200
rect -23 -1188 -17 1188
rect 17 -1188 23 1188
rect -23 -1200 23 -1188
rect 835 1188 881 1200
rect 835 -1188 841 1188
rect 875 -1188 881 1188
rect 835 -1200 881 -1188
rect 1693 1188 1739 1200
rect 1693 -1188 1699 1188
rect 1733 -1188 1739 1188
rect 1693 -1200 1739 -1188
rect 2551 1188 2597 1200
rect 2551 -1188 2557 1188
rect 2591 -1188 2597 1188
rect 2551 -1200 2597 -1188
rect 3409 1188 3455 1200
rect 3409 -1188 3415 1188
rect 3449 -1188 3455 1188
rect 3409 -1200 3455 -1188
rect 4267 1188 4313 1200
rect 4267 -1188 4273 1188
rect 4307 -1188 4313 1188
rect 4267 -1200 4313 -1188
rect 5125 1188 5171 1200
rect 5125 -1188 5131 1188
rect 5165 -1188 5171 1188
rect 5125 -1200 5171 -1188
rect 5983 1188 6029 1200
rect 5983 -1188 5989 1188
rect 6023 -1188 6029 1188
rect 5983 -1200 6029 -1188
rect 6841 1188 6887 1200
rect 6841 -1188 6847 1188
rect 6881 -1188 6887 1188
rect 6841 -1200 6887 -1188
rect -6831 -1238 -6039 -1232
rect -6831 -1272 -6819 -1238
rect -6051 -1272 -6039 -1238
rect -6831 -1278 -6039 -1272
rect -5973 -1238 -5181 -1232
rect -5973 -1272 -5961 -1238
rect -5193 -1272 -5181 -1238
rect -5973 -1278 -5181 -1272
rect -5115 -1238 -4323 -1232
rect -5115 -1272 -5103 -1238
rect -4335 -1272 -4323 -1238
rect -5115 -1278 -4323 -1272
rect -4257 -1238 -3465 -1232
rect -4257 -1272 -4245 -1238
rect -3477 -1272 -3465 -1238
rect -4257 -1278 -3465 -1272
rect -3399 -1238 -2607 -1232
rect -3399 -1272 -3387 -1238
rect -2619 -1272 -2607 -1238
rect -3399 -1278 -2607 -1272
rect -2541 -1238 -1749 -1232
rect -2541 -1272 -2529 -1238
rect -1761 -1272 -1749 -1238
rect -2541 -1278 -1749 -1272
rect -1683 -1238 -891 -1232
rect -1683 -1272 -1671 -1238
rect -903 -1272 -891 -1238
rect -1683 -1278 -891 -1272
rect -825 -1238 -33 -1232
rect -825 -1272 -813 -1238
rect -45 -1272 -33 -1238
rect -825 -1278 -33 -1272
rect 33 -1238 825 -1232
rect 33 -1272 45 -1238
rect 813 -1272 825 -1238
rect 33 -1278 825 -1272
rect 891 -1238 1683 -1232
rect 891 -1272 903 -1238
rect 1671 -1272 1683 -1238
rect 891 -1278 1683 -1272
rect 1749 -1238 2541 -1232
rect 1749 -1272 1761 -1238
rect 2529 -1272 2541 -1238
rect 1749 -1278 2541 -1272
rect 2607 -1238 3399 -1232
rect 2607 -1272 2619 -1238
rect 3387 -1272 3399 -1238
rect 2607 -1278 3399 -1272
rect 3465 -1238 4257 -1232
rect 3465 -1272 3477 -1238
rect 4245 -1272 4257 -1238
rect 3465 -1278 4257 -1272
rect 4323 -1238 5115 -1232
rect 4323 -1272 4335 -1238
rect 5103 -1272 5115 -1238
rect 4323 -1278 5115 -1272
rect 5181 -1238 5973 -1232
rect 5181 -1272 5193 -1238
rect 5961 -1272 5973 -1238
rect 5181 -1278 5973 -1272
rect 6039 -1238 6831 -1232
rect 6039 -1272 6051 -1238
rect 6819 -1272 6831 -1238
rect 6039 -1278 6831 -1272
rect -6973 -1340 6973 -1334
rect -6973 -1374 -6961 -1340
rect 6961 -1374 6973 -1340
rect -6973 -1380 6973 -1374
<< properties >>
string FIXED_BBOX -6978 -1357 6978 1357
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 12.0 l 4 m 1 nf 16 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
