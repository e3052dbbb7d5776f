from .problem import PeerError, Problem, load
