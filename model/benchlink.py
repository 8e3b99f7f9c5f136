"""Link to the bench post scripts"""
import importlib.util
from pathlib import Path

# Load benches/mod_post.py by path, so that the model and the transistor benches share one set of
# constants and one DC estimate
_path = Path(__file__).resolve().parents[1] / "benches" / "mod_post.py"
_spec = importlib.util.spec_from_file_location("mod_post", _path)
mod_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mod_post)
