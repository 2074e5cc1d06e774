"""Tests of gates_to_spice.py"""
import copy
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "gates_to_spice.py")
CASES = os.path.join(ROOT, "tests", "cases", "gates_to_spice")
NETLIST = os.path.join(CASES, "netlist.json")
KIT = os.path.join(CASES, "kit_cells.spice")
EXPECTED = os.path.join(CASES, "netlist.spice")
PDK_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

INVERTER = "$abc$12$auto$blifparse.cc:397:parse_blif$14"
FLOP = "$auto$dfflibmap.cc:734:dfflibmap$20"
BUFFER = "$auto$insbuf.cc:97:execute$30"


def run(netlist, kit=KIT):
    return subprocess.run([sys.executable, SCRIPT, netlist, "--kit", kit],
                          capture_output=True, text=True, check=False)


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


class GatesToSpiceTest(unittest.TestCase):
    def setUp(self):
        print(f"gates to spice: {self.shortDescription()}", flush=True)
        self.folder = tempfile.TemporaryDirectory()
        self.design = json.loads(read(NETLIST))

    def tearDown(self):
        self.folder.cleanup()

    def cells(self, design):
        return design["modules"]["clkgen"]["cells"]

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def run_design(self, design):
        return run(self.write("netlist.json", json.dumps(design)))

    def assert_fails(self, result, *words):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("gates_to_spice: error:", result.stderr)
        for word in words:
            self.assertIn(word, result.stderr)

    def test_known_netlist(self):
        """the case netlist gives exactly the expected SPICE"""
        result = run(NETLIST)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, read(EXPECTED))
        self.assertIn("13 kit cells", result.stderr)

    def test_swapped_connections_show(self):
        """swapping the inverter's A and Y moves its nets and fails the comparison"""
        connections = self.cells(self.design)[INVERTER]["connections"]
        connections["A"], connections["Y"] = connections["Y"], connections["A"]
        result = self.run_design(self.design)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("x3 toggle_next dvss dvss dvdd dvdd state_0 sky130_fd_sc_hd__inv_1\n", result.stdout)
        self.assertNotEqual(result.stdout, read(EXPECTED))

    def test_kit_order_is_followed(self):
        """a kit whose inverter lists Y before A reorders the line"""
        kit = read(KIT).replace("__inv_1 A VGND VNB VPB VPWR Y", "__inv_1 Y VGND VNB VPB VPWR A")
        result = run(NETLIST, self.write("kit.spice", kit))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("x3 toggle_next dvss dvss dvdd dvdd state_0 sky130_fd_sc_hd__inv_1\n", result.stdout)

    def test_pin_not_in_kit(self):
        """a buffer pin named Y, which buf_4 does not have, fails"""
        connections = self.cells(self.design)[BUFFER]["connections"]
        connections["Y"] = connections.pop("X")
        self.assert_fails(self.run_design(self.design), "pin Y", "does not have")

    def test_missing_pin(self):
        """a flip-flop without its D connection fails"""
        del self.cells(self.design)[FLOP]["connections"]["D"]
        self.assert_fails(self.run_design(self.design), "pin D", "unconnected")

    def test_supply_pin_in_netlist(self):
        """a netlist that connects VPWR itself fails"""
        self.cells(self.design)[BUFFER]["connections"]["VPWR"] = [3]
        self.assert_fails(self.run_design(self.design), "VPWR")

    def test_unknown_cell(self):
        """a cell type that is not in the kit fails"""
        self.cells(self.design)[INVERTER]["type"] = "sky130_fd_sc_hd__inv_3"
        self.assert_fails(self.run_design(self.design), "sky130_fd_sc_hd__inv_3", "not a cell of the kit")

    def test_undefined_net(self):
        """a pin on an undefined bit fails"""
        self.cells(self.design)[FLOP]["connections"]["D"] = ["x"]
        self.assert_fails(self.run_design(self.design), "undefined")

    def test_wrong_ports(self):
        """a module whose ports differ from the symbol's fails"""
        design = copy.deepcopy(self.design)
        design["modules"]["clkgen"]["ports"]["phi3"] = {"direction": "output", "bits": [20]}
        self.assert_fails(self.run_design(design), "phi3")

    def test_gain_bits_by_index(self):
        """gain1 is bit 1 of the gain port and gain0 bit 0, so swapped bits swap the pins"""
        ports = self.design["modules"]["clkgen"]["ports"]
        ports["gain"]["bits"] = list(reversed(ports["gain"]["bits"]))
        result = self.run_design(self.design)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("x12 gain1 dvss dvss dvdd dvdd mode2 sky130_fd_sc_hd__buf_4\n", result.stdout)
        self.assertIn("x13 gain0 dvss dvss dvdd dvdd mode8 sky130_fd_sc_hd__buf_4\n", result.stdout)

    def test_narrow_gain_port(self):
        """a gain port of one bit fails"""
        self.design["modules"]["clkgen"]["ports"]["gain"]["bits"] = [15]
        self.assert_fails(self.run_design(self.design), "port gain", "2 bits")

    def test_ascending_gain_port(self):
        """a gain port declared [0:1] fails, because its bit order would be ambiguous"""
        self.design["modules"]["clkgen"]["ports"]["gain"]["upto"] = 1
        self.assert_fails(self.run_design(self.design), "port gain", "[1:0]")

    def test_missing_mode_port(self):
        """a module without mode8 fails"""
        del self.design["modules"]["clkgen"]["ports"]["mode8"]
        self.assert_fails(self.run_design(self.design), "mode8")

    def test_port_tied_to_constant(self):
        """an output port driven straight from a constant fails"""
        self.design["modules"]["clkgen"]["ports"]["phi2a"]["bits"] = ["0"]
        self.assert_fails(self.run_design(self.design), "phi2a", "constant")

    def test_missing_netlist(self):
        """a netlist file that does not exist fails"""
        self.assert_fails(run(os.path.join(self.folder.name, "absent.json")), "cannot read")

    def test_garbled_netlist(self):
        """a netlist cut off half way fails"""
        text = read(NETLIST)
        self.assert_fails(run(self.write("cut.json", text[: len(text) // 2])), "not valid JSON")

    def test_netlist_without_modules(self):
        """valid JSON that is not a Yosys netlist fails"""
        self.assert_fails(run(self.write("list.json", "[1, 2, 3]")), "no modules")

    def test_missing_kit(self):
        """a kit file that does not exist fails"""
        self.assert_fails(run(NETLIST, os.path.join(self.folder.name, "absent.spice")), "cannot read the kit")

    def test_garbled_kit(self):
        """a kit file without any .subckt line fails"""
        self.assert_fails(run(NETLIST, self.write("kit.spice", "* nothing here\n")), "no .subckt")

    @unittest.skipUnless(os.path.isfile(PDK_KIT), "the PDK's cell SPICE is not installed")
    def test_case_kit_matches_pdk(self):
        """the PDK's own cell SPICE gives the same netlist as the typed pin orders"""
        result = run(NETLIST, PDK_KIT)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, read(EXPECTED))


if __name__ == "__main__":
    unittest.main(verbosity=2)
